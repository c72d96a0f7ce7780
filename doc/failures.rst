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

Mirror fingers were blind to stress
-----------------------------------

The first drawn core had the CS mirror as two isolated 4 um fingers and M1's replica as one
isolated finger, each with its diffusion edge 0.29 um from the gate, while M2's and M1's fingers
share long diffusion runs. The kit's nfet model moves the threshold with the distances to the
diffusion edges (sa, sb, sd), and the capacitance extraction writes none of them, so the sign-off
run could not see it. With the drawn distances typed into the schematic, an isolated finger carried
about 0.66 of the current of one inside a run, the CS branch ran at 11.8 mA instead of 7.7 at tt,
and the supply current reached 15.2 mA against the limit of 13. The redrawn core puts each mirror
device's fingers inside a shared-diffusion run at the pitch of the device that it copies, with
dummies at each end: the CS mirror and its cascode at the centre of ten-finger runs at M2's pitch,
the replica at the centre of M1's run, and the tracking diode as two units drawn as M2's. Every
device's drawn sa, sb and sd stand in the schematic, and signoff/kobnc_stress.toml runs it. The
test case stress_finger.tcl shows the shift of one finger against the kit's model card.

M1's current followed the board's DC path
-----------------------------------------

M1's replica took its source through a resistor that copied Lin's DC resistance, so M1's current
held only while the board gave rf_in the same 50 ohm DC path as the benches. Behind a series DC
block I1/ib1 fell by 17% at tt, and with a 10 uH shunt to ground it rose by 40 to 48%, which the
operating-point check refused. The replica's source is now rf_in itself, its two fingers at the
centre of M1's run, and bench/source.sp runs four DC conditions of the antenna side with their own
rows.

Reference pair's degenerated device ran linear
----------------------------------------------

The nfet cascodes of the constant-gm pair took their gates from ngate, which left the degenerated
device 21.5 to 28 mV of Vds against 41 to 68 mV of Vdsat at the five corners; an offset of 5 mV on
a cascode gate then moved the reference by 1.4 to 1.8%. Each cascode gate now sits a resistor drop
above a diode at the cascodes' density, so it follows their threshold, and both pair devices keep
at least 150 mV of Vds above Vdsat at every corner. The operating-point check refuses a pair device
under 50 mV of margin, and the pair_margin row holds 150 mV.

Degenerated side ran out of headroom under pgate
------------------------------------------------

With its own cascode gate, the degenerated side's cascode drain is pgate itself, and the first cut
with the pfet mirror at L = 1 um left too little of pgate's voltage for that cascode to stay
saturated at ss_cold. The pfet mirror is now L = 0.5 um at twice the width, which keeps the gate
area and lifts pgate by about 0.1 V, and the degenerated side's cascode runs at 0.5 uA/um so its
Vdsat stays near 50 mV.

Supply rejection fell after the redraw
--------------------------------------

The redraw moved outp's and outn's wiring, and with the outn padding still at two 17 um MIMs the
nominal PSR of the extracted core at tt was -17.85 dB, against -24.04 dB before. A sweep of the
padding on the extracted netlist put it at 15 um a side, which gives -23.09 dB.

Whole-circuit bench did not read the new margins
------------------------------------------------

The operating-point check gained the saturation margins of the pair, M1 and M2, but the
whole-circuit bench saved only the currents, so its check would have found the margins missing and
withheld every figure. The extracted core also renumbers its devices, so M1's and M2's margins are
read from unloaded twins (bench/twins.spice) that top.sp includes and measures at the settled time.
The test case op_headroom_unread shows that a missing margin is refused.

Replica on rf_in carried the mirror's noise into the input
----------------------------------------------------------

With the replica's source on rf_in, the noise current of the pfet mirror that feeds ib1 flows
through the replica into the input, where nothing cancels it. The NF at tt rose from 3.49 to
3.82 dB and at ff_hot from 4.09 to 4.44 dB on the extracted core. A 1.3 kohm resistor and 4.4 pF
of MIM now filter ib1 in the bias block, which brings the NF at tt to 3.71 dB; a larger resistor
takes the mirror's cascode out of saturation at ff_hot. A further 4.4 pF of MIM on vcas (three 27 um MIMs, 5.2 pF with the core's own) keeps the
output mirror's noise current in the cascode bias resistor off the cascode gates, which brings the
NF at tt to 3.65 dB (``signoff run signoff/kobnc.toml``, extracted core).

Start-up fault stopped applying
-------------------------------

The planted start-up fault is a patch to the bias block, and the reworked reference moved the lines
that it changes, so it no longer applied. It was regenerated against the new block, and the faults
check shows it caught again.

Make on a fresh clone found no drawn core
-----------------------------------------

``make`` runs the whole-circuit bench on the extracted core, but the top target did not build the
core's layout, so a fresh clone stopped with no build/layout/kobnc_core.gds and measured nothing.
Every target that simulates the drawn core (top, a3, model, twotone, trim, crossings, bias-loop)
now depends on the GDS, which ``make layout`` draws.

Decoupling vcas moved the best code
-----------------------------------

The three 27 um MIMs (about 4.4 pF) that now hold vcas in the bias block took the two-tone PD gain at tt from 5.51 to
2.15 dB at the held code 8 (``signoff sim signoff/kobnc.toml twotone --corner tt``, with and without
the three MIMs), and to 1.00 dB at ff_hot. It is not the bench's short window: the same deck run to
250 ns, read in 20 ns windows from 30 to 250 ns, gives IIP3 within 0.15 dB of the 30 to 50 ns
window with the MIMs and without them. Before, vcas had only the core's 0.8 pF against about
7 kohm, so M2's cascode gate carried part of the second-order product at the 100 MHz spacing, and
that term had taken part in the cancellation that the code was trimmed to. With vcas held, pd_off
improves (6.87 against 5.45 dBm at tt) and the best code moves to 6. The MIMs stay, since a bias
node that a capacitor defines is the one that silicon reproduces, and the code was trimmed again:
code 6 is held, and it is within one code of the best at every corner.

Lp2 was sized for the old R2
----------------------------

With the outn padding sized so that both outputs followed vdd alike (supply gain -30 dB at tt,
schematic), the signal still drooped 1.5 dB more at outp than at outn at 2.5 GHz. The supply
transfer of a node depends only on its own load and capacitance, but the signal is the node
impedance times the branch current, and with Lp2 at 3.3 nH against Lp1*R2/R1 = 2.87 nH the two
loads no longer scaled. Lp2 now keeps Lp2/R2 = Lp1/R1 (2.95 nH for R2 = 46.8 ohm), and one padding
balances the signal and the supply together.

MIM padding moved the balance over the corners
-----------------------------------------------

The first balanced circuit padded outn with MIMs, as before. On the schematic it held 0.5 dB and
1.7 degrees at tt, but the phase error went to +4.8 degrees at ss_hot and -6.8 degrees at ff_cold,
and the supply gain to -17 dB at the fast corners. The MIM's capacitance moves by 11% with the cap
corner while the 300 fF mixer load at both outputs does not, so the two output time constants
part. With an ideal capacitor in its place the phase error stayed within 2.4 degrees at every
corner. The padding is now an nfet in inversion (gate on outn, 165 x 1 um), whose oxide moves by
3.5%: in the whole CI run (extracted core) the phase error is at most 3.97 degrees and the supply
gain at most -22.45 dB over ten mismatch samples at every corner.

Balancing the outputs cost gain at the top of the band
------------------------------------------------------

The least gain over the band at ss_hot fell from 13.47 to 12.23 dB (the whole CI run, extracted
core), 36% of that row's margin. Before, outn ran up to 1.8 dB
above outp at 2.5 GHz and carried the differential gain there. Once balanced, the top of the band
is set by outp alone, twice gm1/(w*C1), and C1 is mostly the 300 fF mixer load. More shunt peaking
moves the peak, not the 2.5 GHz gain, and larger loads raise the low band only. The test buffer's
follower gates are about 0.5 dB of it (a run with them removed gave 12.77 dB at ss_hot); smaller
followers would cost the buffer's own gain row, so they are left for the drawn buffer. The row
keeps 2.31 dB of margin.

The CG cascode took post-distortion gain at 1 GHz
-------------------------------------------------

The two-tone PD gain of the held code at tt fell from 5.62 to 3.74 dB (extracted core, ``signoff sim
signoff/kobnc.toml twotone --corner tt``), 72% of the pd_gain_tt row's margin, and the model's PD
gain at tt to 2.92 dB, under the specification's 3 dB (2.91 dB with the reworked bias and the
code trimmed again to 6, 3.72 dB on transistors). On the schematic the same circuit gives
5.04 dB, so about 1.3 dB of it comes with the drawn core's wiring, and the rest with the lag that
the CG cascode adds at outp, which turns Mpd's drive against M2's third-order current. An ideal
capacitor in place of the nfet padding gives 4.47 dB on the schematic, so the padding does not take
it. Re-trimming moved the best code from 6 to 5 at tt (11.33 against 11.25 dBm) and did not bring
the model's figure back (2.976 dB at code 6, 2.924 dB at code 5). Nor does the cascode's size: with
its fingers at 3 or 6 um instead of 4.5 um the schematic gives 3.83 or 4.82 dB at code 5 against
4.88 dB. The model's post-distortion part
still turns through an angle fitted to an earlier circuit, and it reads 0.8 dB under the
transistors here; its row stays listed in signoff/pending until the model is fitted again from this
circuit.

ngspice's reset dropped the two-tone tolerances
-----------------------------------------------

The two-tone bench, the trim, the model fit and the a3 sweep set reltol, abstol and vntol and then
called ``reset`` before each transient, which restores the defaults, so every one of those runs had
used reltol 1e-3. At 1 GHz it moved IIP3 by about 0.1 dB, but at 0.4/0.5 GHz it moved IM3 by
1.5 dB. Each deck now sets the tolerances after every reset. Halving the step then moves IM3 by at
most 0.10 dB at 0.4/0.5 GHz (10 ps step) and 0.02 dB at 2.3/2.4 GHz (4 ps step).

A series DC block took ib1's output cascode out of its window
-------------------------------------------------------------

The whole CI run refused the source bench at ff_hot: behind a series DC block rf_in sits at
0.128 V instead of 0.072 V, and ib1, which rides on rf_in through the replica, took XMcasc1 down to
44 mV of Vds above Vdsat, under the operating-point check's 50 mV. Rsc, which sets the CG cascode's
gate above the replica's, is now 2.0 um long instead of 2.4 um. XMcasc1 keeps 70 mV there, and M1
keeps 78 mV at ss_hot (was 100 mV); the NF at ff_hot is 4.20 dB (``signoff sim signoff/kobnc.toml
source --corner ff_hot``, extracted core).

The held code lost most of its gain at the fast cold corner
-----------------------------------------------------------

In the whole CI run the two-tone PD gain of the held code at ff_cold is 1.73 dB on the extracted
core (the least of the five corners, against 3.32 dB at ss_hot before, 48% of the pd_gain row's
margin) and 0.40 dB on the stress-aware schematic (4.25 dB before, 91% of that row's margin). The
trim moved the held code to 6 at tt, where codes 5 and 6 lie within 0.1 dB, while ff_cold and
ff_hot have their best at code 5 and give up 1.07 and 1.44 dB at code 6 (doc/linearity.rst).

Fix: the DAC's ratio and the offset that the string current puts below code 0 were fitted again,
together, so that the code held from tt loses the least at the worst corner. The trim tables give
IIP3 against V_pd at each corner and the DAC's operating point gives V_pd at each code. The first
re-fit (Ra 16 um, Rb ten units) lost 0.51 dB at ss_cold and put ss_hot's best two codes away. Ra at
15.7 um and Rb at ten units hold code 5, which is within one code of each corner's best and gives
up at most 0.45 dB (ss_cold); its PD gain in the trim runs is at least 2.39 dB (ff_cold), against
1.58 dB for code 6 on the old DAC (``make trim`` and ``signoff sim signoff/kobnc.toml trim --corner
C`` at the other four corners, extracted core). In the whole CI run that followed, the pd_gain row's
least is 2.40 dB (ff_cold) on the extracted core and 1.30 dB (ff_cold) on the stress-aware
schematic.

The DAC's re-fit took half of the low pair's PD gain at tt
---------------------------------------------------------

In the same CI run the held code's PD gain at 0.4/0.5 GHz and tt is 4.58 dB, against 6.34 dB
before the re-fit, so 53% of the pd_gain_low_tt row's margin (at least 3 dB) went, and the
pd_gain_low row's least fell from 5.15 to 3.95 dB (ss_hot, 23% of its margin). The re-fit lowered
V_pd at tt by about 9 mV (code 5 at 0.532 V against code 6 at 0.541 V in the schematic operating
point), and the low pair, where Mpd's drive lags less, wants more Mpd current than 1.0/1.1 GHz
does. The trim is at 1.0/1.1 GHz, as
the specification sets it, and the re-fit is held: it raised the least PD gain over the corners at
1.0/1.1 GHz from 1.73 to 2.40 dB and at 2.3/2.4 GHz from 0.42 to 0.50 dB, and both low-pair rows
keep 1.58 dB or more of margin.

The cascode took most of M1's headroom, and the bias rework some of the pair's
-------------------------------------------------------------------------------

In the whole CI run M1 keeps 78 mV of Vds above Vdsat at ss_hot, against 983 mV before (the
m1_margin row asks 50 mV, so 97% of its margin went). This is the CG cascode's price: M1's drain is
now d1, one cascode Vgs below ib1, not outp. The cascode's 4.5 um fingers lower that Vgs, and Rsc's
drop above the replica's gate sets the rest. Rsc cannot be longer, because ib1 rides on rf_in and a
series DC block then takes ib1's output cascode under the check's 50 mV at ff_hot, so M1's margin
is held where both fit. The reference pair keeps 172 mV at ss_cold against 187 mV before (40% of
the pair_margin row's 37 mV margin), from the rebalanced pfet cascode divider and the raised pfet
gate that give every bias output 100 mV; the pair stays above its 150 mV at every corner.

The model read the two-tone IIP3 low, and its PD gain rested on a fitted angle
------------------------------------------------------------------------------

With pd_off the model read 1.22 to 3.20 dB below the transistors' two-tone run in the whole CI run
before this change, and its PD gain at tt was 2.89 dB against the transistors' 3.76 dB, under the
iip3_pd_gain row's 3 dB. It took a3 from the third harmonic referred to the pad, and turned Mpd's
part by 0.31 rad fitted once to an earlier circuit. The pad carries a third-order part of its own,
which the output's two-tone products and compression carry but the 3 GHz harmonic weighs
otherwise, so the harmonic reads the CS path's a3 about 1.5 dB too high. The angle also held three
times the lag of Mpd's drive.

Fix: a3 comes from the fundamental's compression against the source EMF over -35 to -25 dBm, and
Mpd's part from the held code's compression less pd_off's, with its angle at 1 GHz applied as a
delay of Mpd's drive. At tt the model now reads -0.02 dB with pd_off and at the held code, and its
PD gain is 3.77 dB against 3.76 dB; at ss_cold -0.24 and -0.02 dB (``signoff sim
signoff/kobnc.toml model --corner C``, extracted core).

The model overstates the post-distortion at the fast corners
------------------------------------------------------------

At the held code the model reads the two-tone IIP3 1.04 dB high at ff_cold and 0.72 dB high at
ff_hot, and its PD gain 1.30 and 0.72 dB high, where the rows model_iip3_error and
model_pd_gain_error allow 1 and 0.5 dB (``signoff sim signoff/kobnc.toml model --corner C``,
extracted core). With pd_off it stays within 0.28 dB at every corner. Near the optimum the model's
residue is only the mismatch of Mpd's and the CS path's third-order parts in size and delay, and the
transistors keep more. The same error shows at tt one and two codes above the held code (+1.03 and
+1.37 dB at codes 6 and 7), and the model's best code is one above the transistors' at four corners.
Three attempts, each judged on the same runs:

- a3 and Mpd's part from the compression against the source EMF, with Mpd's angle at 1 GHz as a
  delay (the model as built): +1.04 dB at ff_cold, PD gain +1.30 and +0.72 dB at ff_cold and ff_hot.
- The same with an x^5 term from the three levels: +1.12 dB at ff_cold.
- Mpd's delay from the third harmonic's angle over three, its size from the compression: +4.07 dB
  at ff_cold and +1.86 dB at ff_hot.

Both rows stay in signoff/pending with these figures. The cause left to find is what limits the
transistors' cancellation: the second-order products at the tone spacing, which the single tone's
compression holds only at DC, and Mpd's mixing of outp's second harmonic are the candidates.

The model bench's transistor sweep overloaded the CI run
--------------------------------------------------------

The first whole CI run with the model bench's transistor two-tone ran pd_off and all 16 codes in
three ngspice runs at once at every corner, beside the fit. With every corner's bench running
together, the kernel stopped two of them for memory (status 137, about 650 MB a run on the extracted
macro) and the twotone bench at tt ran out of its time. The bench now runs two ngspice runs at a
time, and sweeps the codes within one of the held code (three at tt, where the code row judges
them), since the DAC puts every corner's best code within one of it.

The twotone bench ran out of its time under the whole CI run
------------------------------------------------------------

A whole CI run stopped the twotone bench at tt after its 10 minutes, and ss_cold finished 12 s short
of them. Each corner runs two transients, about 3 minutes each alone (``signoff sim
signoff/kobnc.toml twotone --corner tt`` took 5 min 45 s) and over 6 minutes beside the rest of the
run. The bench now has 20 minutes a corner, and its corners took 10 to 14 minutes in the next whole
run.

A bias cascode leaves saturation at fs, 1.71 V, 85 C with low resistors
-------------------------------------------------------------------------

At this crossing the bias block's XMcasccas, which feeds vcas, has 7.9 mV of Vds over Vdsat
(``make crossings``, ac bench's operating point), so every bench withholds its figures there. At
the same crossing with high resistors it has 110 mV. The low resistors raise the constant-gm
reference from 47.1 to 69.4 uA. It is not mended yet and stands in signoff/pending.
