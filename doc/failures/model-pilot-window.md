# The model bench stopped at ss on the end of its own record

The sampler's pilot run and the band search's runs stop at 40 ns, and their frequency was read over 10 to
40 ns. The written record's last point can fall a few femtoseconds short of the stop, and then the window
reaches outside the record. At ss on commit 50a71c8 the model bench stopped there
(`signoff sim signoff/bauquad.toml model --corner tt,ss,ff -j 3`, record ending at 39.9999999999995 ns),
so none of its rows got a value at ss. Both windows now end at 39 ns, 1 ns inside the run, as the other
frequency reads of the lock bench do.
