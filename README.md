# kobnc

kobnc is a wideband balun LNA hard macro for SKY130. It takes a single-ended 50 ohm antenna input from
0.3 to 2.5 GHz and gives the mixer a differential output with at least 10 dB of gain. The core is a
noise-cancelling common-gate, common-source balun: the common-gate device M1 matches the source, the
AC-coupled and cascoded common-source device M2 gives the inverted output, and with gm2*R2 = R1/Rs the
channel noise of M1 cancels in the differential output. A small nfet in weak inversion (Mpd), driven
from the CG drain and loading the CS drain, cancels the compressive third-order term of the CS path.
Its gate bias V_pd comes from a 4-bit resistor-string DAC on a replica of Mpd. A constant-gm reference
with start-up biases everything, a source-follower pair drives the tester's 100 ohm, and an analog
test bus brings out V_pd, the CG drain bias or a copy of the CS bias current. The macro runs from the
shared 1.71 to 1.89 V rail over -40 to 85 C.

The circuit is hand-written SPICE for ngspice 45 on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. It is a first cut on transistors: nothing is drawn yet, and the real-number model is
still to come (see signoff/pending).

## Block diagram

```
 rf_in --+-- Lin 60 nH -- vss
         |
         +--> M1 (CG, gate from replica) -------------> outp -- R1 190 -- Lp1 12 nH -- vdd
         |                                               |
         +-- Cc2 --> M2 (CS) --> cascode (vcas) -------> outn -- R2 48 --- Lp2 3.3 nH - vdd
                                                         ^
        outp -- Cpd --+-- Mpd (weak inversion) ----------+
                      |
              Rpd <-- V_pd <-- 16-unit string on an Mpd replica <-- code[3:0], pd_off

 kobnc_bias    constant-gm reference, start-up, vcas --> ib1, ib2, ibd, ibuf
 kobnc_buffer  followers outp/outn --> bufp/bufn, header and sinks off when buf_en is low
 kobnc_bus     transmission gates --> abus: V_pd, CG drain bias, CS bias current copy
```

| Cell | File | Contents |
|---|---|---|
| kobnc_core | spice/kobnc_core.spice, spice/kobnc_dac.spice | M1, R1 and the M1 gate replica; M2 with cascode, Cc2 and the 1:50 CS bias mirror; Mpd with Cpd and Rpd; outn padding; the V_pd DAC |
| kobnc_bias | spice/kobnc_bias.spice | beta-multiplier reference with res_high_po Rb, start-up, vcas, cascoded pfet mirror outputs |
| kobnc_buffer | spice/kobnc_buffer.spice | nfet followers with 1:50 sinks, pfet drain header |
| kobnc_bus | spice/kobnc_bus.spice | transmission-gate tree, 100 kohm sense resistor, cascoded CS current copy |
| kobnc | spice/kobnc.spice | the four cells, the three coils and the wire loads between them |
| coil | spice/coil.spice | lumped coil, Q = 8 at 1 GHz (half of 1/Q in a series and half in a parallel resistor) |

## Results

The figures below come from `signoff run signoff/kobnc.toml` on the schematic (junction areas and
estimated wire loads, no layout yet), at the corners tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C),
ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). The supply-rejection row draws 10 mismatch
samples at each corner. Worst is the worst over the corners where the row applies.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain from the pad, least over 0.3 to 2.5 GHz | at least 10 dB | 12.90 dB | ss_hot | met, schematic |
| NF over the band | at most 4.5 dB | 4.25 dB | ss_hot | met, schematic |
| S11 over the band | at most -8 dB | -9.79 dB | ss_hot | met, schematic |
| VDD to differential output, 1 MHz to 2.5 GHz, mismatch | at most -10 dB | -14.90 dB | ss_cold, sample 5 | met, schematic |
| Supply current, buffer off | at most 13 mA | 10.47 mA | tt | met, schematic |
| Whole circuit, 1.0 GHz tone after a 10 us ramp | at least 10 dB | 16.56 dB | ss_hot | met, schematic (17.16 dB at tt) |
| Start-up settling from the ramp | at most 12 us | 8.97 us | ss_cold | met, schematic |
| IIP3, IIP3 gain from post-distortion, model agreement | -10 dBm, 3 dB, 1 dB | not measured | | pending: the model is not built |
| NF at tt (stretch) | at most 3.5 dB | 3.83 dB | tt | missed, schematic |
| Test buffer gain into 100 ohm | -12 to 0 dB | -7.77 dB | ss_hot | met, schematic |
| Buffer off, current into two 50 ohm loads to ground | at most 10 uA | 1.98 uA | ff_cold | met, schematic |
| Analog bus readings (V_pd, CG drain, CS copy) | 10 mV, 20 mV, 0.7 to 1.3 | 0.0015 mV, 0.70 mV, 0.94 | | met, schematic |

The post-distortion is recorded by `make a3` (whole macro at tt, schematic); doc/design_review.rst
gives its figures.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | in | antenna input at the pad, DC near 0 V through Lin |
| outp, outn | out | differential output to the mixer (outp is the CG drain, in phase with rf_in), 300 fF load each |
| bufp, bufn | out | test buffer output into the tester's 100 ohm differential |
| abus | inout | analog test bus, high impedance when bus_sel = 00 |
| code[3:0] | in | V_pd DAC code, 1.8 V logic (code 7 is the held trim) |
| bus_sel[1:0] | in | 00 off, 01 V_pd, 10 CG drain bias, 11 CS bias current (1/50 of the CS branch, with abus held near 0.9 V) |
| buf_en | in | test buffer on when high; off draws no buffer current into any load |
| pd_off | in | post-distortion off when high (Mpd gate pulled to 0 V) |
| vdd, vss | supply | 1.71 to 1.89 V |

The control pins are static. Their decode is transistor-level inside the blocks, so the macro has no
clock.

## Commands

| Command | What it does |
|---|---|
| `make` | runs the whole-circuit testbench at tt (supply ramp, settling, bus steps, 1.0 GHz tone, buffer) and prints its figures |
| `make check` | runs the measurement tests, then `signoff run` on every configuration in signoff/ |
| `make a3` | sweeps the third-order coefficient over pd_off and every code at tt (about 7 minutes, outside CI) |

The testbenches are in bench/: ac.sp (gain, S11), noise.sp (NF), psr.sp (supply rejection),
top.sp (whole circuit), buffer_off.sp (buffer off into grounded loads) and a3.sp. Each one prints its
figures only when the reference, M1 and M2 currents are within 30% of their design values. The
measurements are ngspice control files in bench/measure/, with known-answer tests in tests/cases/.

## Tools

You need ngspice 45, the sky130A PDK under $PDK_ROOT, tclsh, make and `signoff`, the project's
sign-off command. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.
