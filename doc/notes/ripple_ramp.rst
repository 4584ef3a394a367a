Ripple bench read the settling ramp
===================================

The ripple bench took the 2 MHz content of rssi from its integrals against a sine and a cosine over
the last 5 us of a 20 us run. The output still creeps there, by 0.7 to 0.9 mV/us at typical, and
over whole IF cycles a ramp of r reads as 2r/omega at the IF, about 0.16 mV for 1 mV/us. The bench
printed 0.32 and 0.23 mV at -10 and 0 dBFS in the last CI run, and the waveforms that the settle
bench keeps showed only about 0.03 mV of 2 MHz content at 0 dBFS.

Fix. The bench also integrates rssi times the time from the middle of the window, which gives the
ramp's slope, and takes the ramp's share out of both integrals (``ripple_mv`` in
benches/ripple.py, with tests of a ripple on a rising and a falling ramp). At typical
(signoff sim, extracted) it then read 0.028 and 0.096 mV, and printed the creep as 0.73 and
0.86 mV/us. Later runs of the same bench, which differed only in how the operating point was
found, read 0.17 to 0.25 mV, so below about 0.3 mV this figure is the simulator's resolution at the
bench's setting (trap at reltol 3e-4), not the circuit's ripple. The run stays 20 us long. A 12 us run was tried and read 0.25 and 0.21 mV, because the
output still bends there at 10 to 11 mV/us, and a straight line does not take a bend out.
