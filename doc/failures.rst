Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix.

Bias reference lost its current under mismatch
-----------------------------------------------

In the first cut of the bias reference, the loop devices were 1.68/0.15 um and 6.72/0.15 um. Under
the kit's mismatch model the reference current fell to 31 uA (38% low) in the second of ten samples
of the supply-rejection bench at tt, so the operating-point check withheld every figure. The cause was
the threshold offset of the small loop pair against a drop of only about 0.1 V across Rb. The fix
takes the diode that the benches read out of the loop, runs the loop pair at 200 uA with a 16 times
wider degenerated device, and lengthens the pfet mirrors to L = 1 um. The reference now spreads by
about 3% (one sigma) over 40 samples.

Bus current copy read 42% high
------------------------------

The analog bus copied the CS bias current with a bare 7.5/0.15 um nfet from vb2. At tt it read
222 uA against 156 uA expected (I2/50), because its drain sat near 0.9 V while the core's mirror
diode sits behind a cascode near 0.3 V, and a 0.15 um device has strong drain-induced barrier
lowering. The fix gives the copy the same unit devices and the same cascode (gate on vcas) as the
core's mirror.

Tone gain read 0.7 dB high in the transient
-------------------------------------------

The whole-circuit testbench first read 17.70 dB at 1 GHz and tt, while the small-signal sweep of the
same netlist gave 17.04 dB. The cause was ngspice's default step control, which let the 1 GHz tone
pass with too few points per period. The testbench now sets trtol=1, reltol=1e-4 and chgtol=1e-16
before the transient, and reads 17.03 dB. Halving trtol again or a tenfold tighter reltol moves the
figure by under 0.01 dB.

M1 ran 25% above its replica's current
--------------------------------------

With M1 drawn as 20 fingers of the replica device, M1 carried about 2.5 mA for 100 uA in the
replica. M1's drain sits about 0.45 V above the diode-connected replica's, and drain-induced barrier
lowering at L = 0.15 um adds about 25% to its current. M1 now has 16 fingers of the replica's
3 um, which lands it at 2.18 mA at tt.

Reference held at a low-current point
-------------------------------------

A first start-up device that injected current from the pfet mirror gate into the nfet gate held
the bias reference at a 57 nA state at ss, -40 C and 1.55 V. The start-up device now pulls the pfet
mirror gate to vss while a copy of the reference current is below a few uA, and turns fully off
after that.

Planted fault was read as a crash
---------------------------------

The first measurement files reported a refused figure with a line starting "error:". signoff reads
such lines as a failed simulation, so the start-up fault voided the whole-circuit run instead of
failing the function row, and the fault did not count as caught. The measurement files now report
a refused figure with "no figure:", and the row fails as not measured.

Buffer tone window ran past the transient
-----------------------------------------

With the buffer's tone window ending exactly at the end of the transient, the stored last time
point fell a hair short of it, and the tone measurement refused the window. The window now ends
10 ns before the run does, and the correlations and the supply average start from a sentinel, so a
measure that fails can never pass its old value on.

Held code chosen by the wrong measure
-------------------------------------

Code 7 was held because it gave the smallest third-order coefficient in the single-tone
compression fit. A two-tone transient at tt gave only 0.8 dB of post-distortion gain at code 7 and
6.2 dB at code 4. The compression fit reads a3 as a change of under 1% in the fundamental's gain, and
the bias step at the tone's onset moves the gain by as much (doc/design_review.rst gives the
figures). The trim now runs the two-tone transient at every code (``make trim``), and the model
takes a3 from the third harmonic.

Operating-point check refused working macros
---------------------------------------------

The benches printed figures only when the reference, M1 and M2 currents were within 30% of their
tt values. A constant-gm reference runs 25 to 40% above its tt current at fast, hot corners, so
working macros at ff and fs, 85 C printed nothing. The check now judges the mirror ratios I1/ib1
and I2/ib2, a live reference and the start-up device, and a test case shows each refusal.

Noise figure without margin at ff_hot
-------------------------------------

At ff, 1.71 V, 85 C with res and cap low, the NF reached 4.48 dB at 0.3 GHz. At that frequency the
60 nH Lin shunted the input with an inductive 138 ohm, so the source saw little gain and the noise
of R1 and M2 was referred through less of it. Lin is now 100 nH, and the NF at ff_hot is 4.11 dB on
the schematic (``signoff sim signoff/kobnc.toml noise --corner ff_hot``).

Two-tone bench lost its first figure
------------------------------------

The first two-tone bench cleared every vector with ``destroy all`` between the pd_off and the held
code runs, which also dropped the pd_off IIP3 and the tone settings. The bench now keeps the first
figures in string variables and sets the tones again before the second measurement.

Held code made linearity worse at cold corners
----------------------------------------------

The first DAC put V_pd on a replica of Mpd plus a string step, a constant current ratio a code.
The cancelling current that M2 needs rises about five times from -40 C to 85 C and is about 2.4
times higher at ss than at ff, so the best code ran from 0 or below at ff_cold to 8 at ss_hot. With
code 4 held, ff_cold lost 3.2 dB of IIP3 against pd_off (a two-tone sweep on the schematic, run
outside the project's benches). A fit of the best V_pd at each corner showed
that it follows M2's gate bias. The DAC now takes 0.76 of the voltage of a diode-connected device of
M2's length (200/0.15 um) and hangs the code string from that node with a constant-gm current, so
the best code is 7 or 8 at every corner.

Smaller outn padding shorted vss to vcas
----------------------------------------

When the outn padding MIMs shrank from 19 to 17 um, the layout script still placed them at the x
of the larger cells. The metal4 drop that takes the Cpad and Ccas bottom plates to the vss bus then
spread 1.5 um over the Ccas top plate, which is vcas, and LVS reported vss and vcas as one net. The
script now places Cpad from its drawn bottom-plate strip, so the geometry follows the size.

Third-harmonic model read the post-distortion gain low
------------------------------------------------------

The first model bench took a3 from the third harmonic at -30 dBm as it stands. At tt its PD gain
was 2.5 dB, which misses the specification's 3 dB, while the two-tone run on the same extracted
macro gives 5.19 dB. The harmonic triples the phase by which Mpd's gate lags M2's, so the
cancellation looks worse than it is in the two-tone products. The fit now turns Mpd's part of the
harmonic by an angle fitted once at tt against the two-tone IIP3 of every code (design review, "The
model's third-order term"), and the model gives 4.92 dB.
