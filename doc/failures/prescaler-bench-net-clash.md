# Prescaler: divider bench read every ratio as 3

The first run of the divider bench with the prescaler clocked through a qbuf printed ratio_7 = 3, ratio_8 = 3
and ratio_8_fast = 3 at tt and ff, and no ratio_6. The buffer's serializer output had been named out, which is
also the prescaler's output net, so the two outputs fought and the counter was clocked by the buffer. The
buffer's outputs are now serial and ck, and every ratio reads its N.
