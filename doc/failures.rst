Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Triode quads lose the mixer gain
--------------------------------

The first mixer had its IF loads returned to VDD and rail-to-rail quad gates, so the switches
carried no DC and worked as resistors. An exploratory transient at tt (the mixer cell, four
pfet_01v8 switches of 20 um driven by ideal 25 ps gate edges, RF from 400 ohm a side) gave
9.4 dB from half the source EMF to the IF pair. The same mixer with the loads returned to VSS
and the gates swinging down to 0.8 V, which keeps the on switch saturated, gave 14.6 dB.
The cause is the folding capacitance, which the triode switches connect to the IF outputs at
every LO edge: the LO harmonics turn it into a conductance across each output comparable to
the load itself. The fix is the saturated quad with the IF loads to VSS and a replica-set gate
low level, as the plan's fallback describes.

Mixer current above its mirror ratio
------------------------------------

The transconductors are 20 copies of the bias cell's diode device, which carries 48 uA, so
0.95 mA each was expected. The first mixer run drew about 1.43 mA each, because the diode sits
at a drain of 0.9 V and the transconductor near VDD, and DIBL at L 0.18 um is strong. Longer
devices (0.25 and 0.35 um) drew more current through the reference and gave 1 to 2.3 dB less
gain, so L 0.18 um was kept and the current budget carries 1.4 mA a device.
