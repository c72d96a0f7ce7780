# kobnc

kobnc is a wideband balun LNA hard macro for SKY130. It takes a single-ended 50 ohm antenna input from
0.3 to 2.5 GHz and gives the mixer a differential output with at least 10 dB of gain. The core is a
noise-cancelling common-gate, common-source balun: the common-gate device M1 matches the source, the
AC-coupled and cascoded common-source device M2 gives the inverted output, and with gm2*R2 = R1/Rs the
channel noise of M1 cancels in the differential output. A small nfet in weak inversion (Mpd), driven
from the CG drain and loading the CS drain, cancels the compressive third-order term of the CS path.
Its gate bias V_pd comes from a 4-bit resistor-string DAC whose string hangs from a node that
follows M2's gate bias, so the best code stays put over process and temperature. A constant-gm reference
with start-up biases everything, a source-follower pair drives the tester's 100 ohm, and an analog
test bus brings out V_pd, the CG drain bias or a copy of the CS bias current. The macro runs from the
shared 1.71 to 1.89 V rail over -40 to 85 C.

The circuit is hand-written SPICE for ngspice 45 on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. The core (the balun, Mpd and the DAC) is drawn by one Magic script from the kit's
device generators, and every sign-off row runs on its extracted netlist. The bias, buffer and bus
stay schematic with estimated wire loads. A real-number SystemVerilog model (model/kobnc.sv) carries
the gain, the noise figure, the CS path's third-order term and Mpd's, delayed and set by the code,
fitted from single-tone runs of the extracted core at each corner and checked against the
transistors' two-tone run. doc/datasheet.rst is the datasheet.

## Block diagram

```
 rf_in --+-- Lin 100 nH -- vss
         |
         +--> M1 (CG) --> cascode (ib1) ---------------> outp -- R1 190 -- Lp1 12 nH -- vdd
         |                                               |
         +-- Cc2 --> M2 (CS) --> cascode (vcas) -------> outn -- R2 46.8 - Lp2 2.95 nH - vdd
                                                         ^
        outp -- Cpd --+-- Mpd (weak inversion) ----------+
                      |
              Rpd <-- V_pd <-- 16-unit string <-- 0.76 of an M2-type diode <-- code[3:0], pd_off

 kobnc_bias    constant-gm reference, start-up, vcas --> ib1, ib2, ibd, ibt, ibuf
 kobnc_buffer  followers outp/outn --> bufp/bufn, header and sinks off when buf_en is low
 kobnc_bus     transmission gates --> abus: V_pd, CG drain bias, CS bias current copy
```

| Cell | File | Contents |
|---|---|---|
| kobnc_core | spice/kobnc_core.spice, spice/kobnc_dac.spice, layout/kobnc_core.tcl | M1 with its cascode, R1, and the cascoded M1 replica with Rsc, Rg1 and the ib1 MIMs; M2 with cascode, Cc2 and the 1:50 CS bias mirror in common centroid; Mpd with Cpd and Rpd; the outn padding nfet; the V_pd DAC (M2-type tracking diode, divider, 16-unit string, switch tree) |
| kobnc_bias | spice/kobnc_bias.spice | beta-multiplier reference with res_high_po Rb, start-up, vcas, cascoded pfet mirror outputs |
| kobnc_buffer | spice/kobnc_buffer.spice | nfet followers with 1:50 sinks, pfet drain header |
| kobnc_bus | spice/kobnc_bus.spice | transmission-gate tree, 100 kohm sense resistor, cascoded CS current copy |
| kobnc | spice/kobnc.spice | the four cells, the three coils and the estimated wire loads between them |
| coil | spice/coil.spice | lumped coil, Q = 8 at 1 GHz (half of 1/Q in a series and half in a parallel resistor) |

## Results

The figures below come from `signoff run signoff/kobnc.toml` on the whole macro with the extracted
core (the bias, buffer and bus are schematic with estimated wire loads), at the corners tt (1.80 V,
27 C), ss_hot (1.71 V, 85 C, res and cap high), ss_cold (1.71 V, -40 C, high), ff_cold (1.89 V,
-40 C, low) and ff_hot (1.71 V, 85 C, low). The supply-rejection row draws 10 mismatch samples at
each corner. Worst is the worst over the corners where the row applies. The held V_pd code is 5.
The run (the whole CI run on a clean clone) ended in SIGNOFF OPEN: every row is met except two
own rows that hold the model to the transistors' two-tone run at the held code. At ff_cold the model
reads 1.04 dB high and its PD gain 1.30 dB high (0.72 dB at ff_hot), against 1 and 0.5 dB. Both
rows are listed in signoff/pending with their attempts (doc/failures.rst).
doc/datasheet.rst gives every row at every corner. The stretch rows for NF at tt, balance and IIP2
are missed; they are printed and gate nothing.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain from the pad, least over 0.3 to 2.5 GHz | at least 10 dB | 12.23 dB | ss_hot | met, extracted core |
| NF over the band | at most 4.5 dB | 4.20 dB | ff_hot | met, extracted core |
| S11 over the band | at most -8 dB | -8.56 dB | ss_hot | met, extracted core |
| VDD to differential output, 1 MHz to 2.5 GHz, mismatch | at most -10 dB | -22.78 dB | ff_hot, sample 5 | met, extracted core |
| Supply current, buffer off | at most 13 mA | 10.73 mA | tt | met, extracted core |
| Whole circuit, 1.0 GHz tone after a 10 us ramp | at least 10 dB | 16.21 dB | ss_hot | met, extracted core (16.88 dB at tt) |
| Start-up settling from the ramp | at most 12 us | 8.69 us | ss_cold | met, extracted core |
| Two-tone IIP3 gain of the held code over pd_off, tt | at least 3 dB | 3.76 dB | tt | met, extracted core |
| Two-tone IIP3 gain of the held code over pd_off, every corner | at least 0 dB | 2.40 dB | ff_cold | met, extracted core |
| The same at 0.4/0.5 GHz, every corner and tt (own rows) | at least 0 dB, 3 dB at tt | 3.95 dB, 4.58 dB at tt | ss_hot | met, extracted core |
| The same at 2.3/2.4 GHz (own row) | at least 0 dB | 0.50 dB | ff_cold | met, extracted core |
| IIP3, model, held code | at least -10 dBm | 8.19 dBm | ss_hot | met, model fitted from the extracted core (11.22 dBm at tt) |
| IIP3 gain from post-distortion, model, tt | at least 3 dB | 3.77 dB | tt | met, model fitted from the extracted core (3.76 dB from the transistors) |
| Model gain at 1 GHz against the transistors' .ac | at most 1 dB | 0.004 dB | ss_hot | met, model against extracted core |
| Model IIP3 less the transistors' two-tone, pd_off (own row) | within 1 dB | -0.28 dB | ss_hot | met, model against extracted core |
| The same at the held code (own row) | within 1 dB | +1.04 dB | ff_cold | missed, listed in signoff/pending |
| Model PD gain less the transistors' (own row) | within 0.5 dB | +1.30 dB, +0.72 dB | ff_cold, ff_hot | missed, listed in signoff/pending |
| Model IIP3 less the transistors' at the held code and three codes either side, tt (own row) | at most 1.5 dB | 1.37 dB | tt, code 7 | met, model against extracted core |
| Balance of outp against -outn over the band (own rows) | at most 1 dB, 5 degrees | 0.92 dB, 3.95 degrees | ss_hot | met, extracted core |
| Least Rollett K and mu, 10 MHz to 20 GHz (own rows) | above 1 | 35.7, 1.026 | ff_hot, ss_hot | met, extracted core |
| IIP3 at tt, model (stretch) | at least -5 dBm | 11.22 dBm | tt | met, model fitted from the extracted core |
| NF at tt (stretch) | at most 3.5 dB | 3.69 dB | tt | missed, extracted core |
| Balance (stretch) | at most 0.3 dB, 2 degrees | 0.92 dB, 3.95 degrees | ss_hot | missed, extracted core |
| IIP2 at 1.0/1.1 GHz (stretch) | at least +20 dBm | 8.90 dBm | ss_cold | missed, extracted core |
| Test buffer gain into 100 ohm | -12 to 0 dB | -7.73 dB | ss_hot | met, extracted core |
| Buffer off, current into two 50 ohm loads to ground | at most 10 uA | 3.67 uA | ff_hot | met, extracted core |
| Analog bus readings (V_pd, CG drain, CS copy) | 10 mV, 20 mV, 0.7 to 1.3 | 0.0009 mV, 0.71 mV, 1.10 | | met, extracted core |
| Gain, S11 and NF over four DC conditions of the antenna side (own rows) | as the rows above | 12.21 dB, -8.54 dB, 4.20 dB | ss_hot, ss_hot, ff_hot | met, extracted core |
| CG branch current over those conditions against the 50 ohm path (own row) | at most 5% | 0.44% | ff_hot | met, extracted core |
| Reference pair, Vds above Vdsat of its lesser device (own row) | at least 150 mV | 172 mV | ss_cold | met, schematic of the bias block |
| Bias output mirrors and cascodes, Vds above Vdsat (own row) | at least 100 mV | 114 mV | ff_hot | met, schematic of the bias block |
| M1 and M2, Vds above Vdsat (own rows) | at least 50 mV | 78 mV, 153 mV | ss_hot, ss_cold | met, extracted core |
| I1/ib1 and I2/ib2 (own rows, the operating-point windows) | 6.8 to 12.6, 35.8 to 66.4 | 8.02 to 8.18, 50.41 to 52.75 | | met, extracted core |

The four DC conditions of the antenna side are a 50 ohm path beside Lin (the benches' default), a
series DC block, a 10 uH shunt of 3 ohm from rf_in to ground (a grounded antenna or a protection
coil), and Lin at a real coil's 2 ohm of DC resistance (bench/source.sp).

`signoff run signoff/kobnc_stress.toml` runs the schematic of every block with each core device's
drawn sa, sb and sd, which the capacitance extraction leaves out, on the rows that stress moves. It
ended in SIGNOFF PASS in the same CI run: supply current 10.79 mA at tt, I1/ib1 7.93 to 8.07, I2/ib2 50.60 to 53.44,
and a two-tone PD gain of 5.05 dB at tt and at least 1.30 dB (ff_cold) at every corner.

`signoff run signoff/kobnc_core.toml` passes DRC (Magic and KLayout), LVS (netgen) and extraction
of the drawn core, which measures 250 by 167 um. The floorplan is symmetric about rf_in, with the
CS mirror in common centroid inside M2's row and the DAC's tracking device under that row, by M2,
whose threshold it follows. On the CG side M1's replica sits at the centre of M1's run, and the
replica's cascode at the centre of the CG cascode's run above it, at the cascode's finger width.
The outn padding nfet lies east of R2, and its width is set once, at the top of
layout/kobnc_core.tcl, for its re-tuning after extraction. M2's sources reach the vss pin through a metal4 and metal5 plate and a metal5 sheet as wide as the
row, 0.023 ohm from the sources to the pin by the hand figure in layout/kobnc_core.tcl, since the
extraction sees capacitance only. Its own row, the core alone on ideal bias, gives
at least 13.75 dB at 1 GHz (ff_hot). The planted layout fault (a mirror finger's gate on g2) is
caught by LVS. In signoff/kobnc.toml three planted circuit faults are caught: an unconnected
start-up device fails function_tt, Cpd wired to outn instead of outp (in the schematic and the
layout alike) fails pd_gain_tt, the two-tone PD gain at tt, and Mpd drawn with half its fingers
(schematic and layout) fails both pd_gain_tt and the model's iip3_pd_gain.

Note that S11 has the least margin: the drawn core adds about 160 fF of wiring at rf_in and at M2's
gate, which cost about 1.2 dB of S11 at 2.5 GHz and ss_hot against the schematic.

doc/linearity.rst gives the two-tone IIP3 of every code at every corner, with the trim, and
doc/crossings.rst the benches at the crossings of the specification's ranges. doc/design_review.rst
records the review findings and which linearity measure agrees with the two-tone run, and
doc/failures.rst the design failures met on the way.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | in | antenna input at the pad, DC near 0 V through Lin (M1's current is the same whether the antenna side has a 50 ohm DC path, a grounded one, or none behind a series DC block) |
| outp, outn | out | differential output to the mixer (outp is the CG drain, in phase with rf_in), 300 fF load each |
| bufp, bufn | out | test buffer output into the tester's 100 ohm differential |
| abus | inout | analog test bus, high impedance when bus_sel = 00 |
| code[3:0] | in | V_pd DAC code, 1.8 V logic (code 5 is the held trim, from bench/trim_code.spice) |
| bus_sel[1:0] | in | 00 off, 01 V_pd, 10 CG drain bias through 100 kohm (the bus_sense figure holds for abus with no DC load), 11 CS bias current (1/50 of the CS branch, with abus held near 0.9 V) |
| buf_en | in | test buffer on when high; off draws no buffer current into any load |
| pd_off | in | post-distortion off when high (Mpd gate pulled to 0 V) |
| vdd, vss | supply | 1.71 to 1.89 V |

The control pins are static. Their decode is transistor-level inside the blocks, so the macro has no
clock and no synthesised logic, and there is no logic view or digital flow.

## Commands

| Command | What it does |
|---|---|
| `make` | draws the core if needed, then runs the whole-circuit testbench at tt (supply ramp, settling, bus steps, 1.0 GHz tone, buffer) and prints its figures |
| `make check` | runs the measurement tests, draws the core, then runs `signoff run` on every configuration in signoff/ (this is what CI runs) |
| `make layout` | draws the core with Magic into build/layout/kobnc_core.gds |
| `make layout-png` | renders doc/kobnc_core_layout.png from the drawn core (needs the klayout module of $PYTHON_EXE) |
| `make trim` | sweeps the two-tone IIP3 of pd_off and every code at tt and writes the best code to bench/trim_code.spice (about 2 minutes, outside CI) |
| `make trim-corners` | the same sweep at the other four corners, without writing (about 5 minutes) |
| `make twotone` | two-tone IIP3 with pd_off and the held code at every corner |
| `make twotone-mismatch` | the same at tt over 10 mismatch samples (about 3 minutes) |
| `make bias-loop` | forces the reference's pfet gate from 0 to vdd in the whole macro at every corner and counts its operating points, with the start-up held off and free (about 3 minutes a corner) |
| `make crossings` | every bench at the crossings of bench/crossings.toml (about 10 minutes; it stops at the first bench with a row not measured) |
| `make model` | fits the real-number model at tt, runs its two-tone and the transistors' for pd_off and the codes within three of the held code, and copies the fit into model/kobnc_coefficients.svh (about 8 minutes) |
| `make datasheet` | writes the datasheet's plots and tables in doc/ from the last `signoff run` (sets up build/venv with matplotlib from PyPI) |
| `make a3` | single-tone sweep of pd_off and every code at tt, with the compression fit and the third-harmonic IIP3 (about 40 minutes on the extracted core) |

The testbenches are in bench/: ac.sp (gain, S11), noise.sp (NF), psr.sp (supply rejection, and
each output's own supply transfer), balance.sp (amplitude and phase balance of outp against the
inverted outn), stability.sp (Rollett K and mu from the pad to the differential output),
top.sp (whole circuit), buffer_off.sp (buffer off into grounded loads), twotone.sp (two-tone IIP3,
and IIP2 from the same run), edges.sp (two-tone IIP3 at 0.4 and 0.5 GHz and at 2.3 and 2.4 GHz),
source.sp (gain, S11, NF and M1's current over four DC conditions of the antenna side), bias.sp
(the operating point's ratios and margins), bias_loop.sp (the reference's operating points, with the real blocks on its outputs),
trim.tcl (the trim), a3.sp (the single-tone sweep of every code) and core.sp (the core alone, for
its drawn configuration). The model's fit and its two-tone run sit beside the model in model/:
model.tcl (the model bench), model_fit.tcl, model_code.tcl, model_im3.tcl, model_tb.sv, model_check.sv
(the model's self-checking testbench) and a3_fit.tcl (the a3 bench's fit). bench/twotone_states.tcl
runs the transistors' two-tone for a list of pin states, for the trim and the model bench. bench/common.tcl holds what the command benches and the fits share: the settings, the macro's include
lines, the side-by-side ngspice runs, their log checks, the number check and a least-squares solve. Each testbench prints its figures
only when the operating point holds: the reference between
25 and 90 uA, the start-up device under 1% of it, and the CG and CS branches on their mirror ratios
(I1/ib1 within 6.8 to 12.6, I2/ib2 within 35.8 to 66.4), with each reference pair device, M1, M2
and every output mirror and cascode of the bias block that feeds the core at least 50 mV of Vds
above Vdsat (M1 and M2 are read from unloaded twins in bench/twins.spice, since the extracted core
renumbers its devices). The bias bench prints the least of the bias outputs' margins, which its own
row holds to 100 mV at every corner. The measurements are ngspice control files
in bench/measure/, with known-answer tests in tests/cases/.

## Tools

You need ngspice 45, the sky130A PDK under $PDK_ROOT, Magic, Icarus Verilog (iverilog -g2012 and vvp),
tclsh, make and `signoff`, the
project's sign-off command, which runs Magic, netgen and KLayout on the drawn core. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

`make datasheet` also needs python3 with venv and pip, and reaches PyPI for matplotlib. `make layout-png`
needs the klayout module of $PYTHON_EXE.
