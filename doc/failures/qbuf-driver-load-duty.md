# qbuf duty with the larger drivers

The sizes that attempt 4 of the quad attempts found for mismatch (input stage NMOS 3.3u / 0.39u and PMOS
1.5u / 0.39u, out driver 4u / 8u and aux driver 2u / 4u at 0.26u) were put into the qbuf netlist and run on the
qbuf bench (`signoff sim signoff/bauquad.toml qbuf --corner tt,ss,ff -j 3`, schematic qbuf on the extracted
ring). qbuf_duty failed on 20 of 24 values, from 54.25% (ff) to 69.09% (ss), where the first cut read
46.21% to 54.26% on the same bench.

The drivers' gates load mid four times as heavily, and mid rises through the input stage's weak PMOS, whose
current the change did not raise. out therefore falls late while it still rises on time, and the duty
rises by 8 to 15%, most at ss where the PMOS is slowest. The spread over the corners grew from 8% to 15%,
wider than the 10% window, so no centring of the same devices can meet it. With the original input stage and
the larger drivers, the duty still read 67.2% at ss in a scratch run of the bench deck. A stronger driver
NMOS (8u, which lowers the drivers' threshold) brought the ss figure only to 65.09%. A wider input PMOS
(3u / 0.39u) met the duty, but it raises the input stage's threshold, and the worst seed then read 3.79
degrees instead of 2.71 in the hand runs.

The fix keeps the input stage's 2.2 to 1 ratio and raises its current to three times the first cut's at
0.26u (NMOS 6.6u, PMOS 3u), so both edges of mid keep pace with the drivers' gates. The bench then reads
47.46% to 53.42% (quad attempts, attempt 6). Attempt 8 keeps that current with the input stage at 0.39u and reads 48.97% to
54.20%.
