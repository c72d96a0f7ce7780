Post-distortion trim and linearity
==================================

Mpd cancels the compressive third-order term of the CS path, and its gate bias comes from the V_pd
DAC. The DAC's string hangs from 0.76 of the voltage of a diode-connected device of M2's length, so
the code that cancels best stays within one code over process, supply and temperature. You trim the code
once, at tt and 27 C, and the macro holds it at every corner. Every figure on this page is a two-tone
transient on the whole macro with the extracted core (the bias, buffer and bus are schematic): tones
at 1.0 and 1.1 GHz, -30 dBm each, available from 50 ohm through the pad, with IIP3 taken from the
larger of the two third-order products.

Trim
----

``make trim`` runs the trim bench (bench/trim.tcl) at tt. It sweeps pd_off and all 16 codes, picks
the code with the highest IIP3, and writes it to bench/trim_code.spice, which the testbenches
include. ``make trim-corners`` runs the same sweep at the other four corners and writes nothing. The
table gives IIP3 in dBm from those runs on the balanced, extracted core with the re-fitted DAC, with
the best code of each corner in bold. The held code is 5, 0.15 dB above code 6 at tt. The best code
is 5 at tt and ff_hot, 6 at ss_hot and ss_cold and 4 at ff_cold, so the held code is within one code
of the best everywhere. Against each corner's best it gives up 0.31 dB at ss_hot, 0.45 dB at
ss_cold and 0.36 dB at ff_cold, within the 0.5 dB that the DAC's shaping aims at.

The best V_pd moves about 60 mV from ss to ff where the tracking diode moves about 50 mV, so no
ratio of the diode's voltage follows it alone. The DAC's ratio and the offset that the string
current puts below code 0 were fitted together: the trim tables of the five corners give IIP3
against V_pd at each corner, the DAC's DC operating point gives V_pd at each code, and Ra and Rb
were chosen so that the code held from tt loses the least at the worst corner. The first re-fit
(Ra 16 um, Rb ten units) lost 0.51 dB at ss_cold and put ss_hot's best two codes from the held one.
Ra at 15.7 um, four strips, and Rb at ten units give the table below.

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pd_off
     - 7.47
     - 6.14
     - 6.90
     - 10.61
     - 8.52
   * - code 0
     - 8.38
     - 6.88
     - 7.32
     - 10.53
     - 9.76
   * - code 1
     - 8.74
     - 7.11
     - 7.62
     - 11.10
     - 10.21
   * - code 2
     - 9.21
     - 7.40
     - 8.00
     - 11.82
     - 10.85
   * - code 3
     - 9.81
     - 7.77
     - 8.48
     - 12.68
     - 11.70
   * - code 4
     - 10.56
     - 8.23
     - 9.07
     - **13.37**
     - 12.66
   * - code 5
     - **11.23**
     - 8.65
     - 9.73
     - 13.01
     - **12.80**
   * - code 6
     - 11.08
     - **8.96**
     - **10.18**
     - 11.51
     - 11.38
   * - code 7
     - 9.80
     - 8.93
     - 9.84
     - 9.77
     - 9.57
   * - code 8
     - 8.22
     - 8.46
     - 8.62
     - 8.15
     - 8.04
   * - code 9
     - 6.81
     - 7.76
     - 7.13
     - 6.71
     - 6.85
   * - code 10
     - 5.66
     - 7.08
     - 5.73
     - 5.42
     - 6.00
   * - code 11
     - 4.78
     - 6.59
     - 4.51
     - 4.27
     - 5.47
   * - code 12
     - 4.18
     - 6.38
     - 3.49
     - 3.27
     - 5.29
   * - code 13
     - 3.85
     - 6.50
     - 2.67
     - 2.43
     - 5.51
   * - code 14
     - 3.84
     - 7.03
     - 2.06
     - 1.75
     - 6.24
   * - code 15
     - 4.20
     - 7.98
     - 1.65
     - 1.27
     - 7.75

Held code at every corner
-------------------------

The own rows pd_gain_tt (at least 3 dB at tt) and pd_gain (at least 0 dB at every corner) judge the
two-tone bench bench/twotone.sp in CI. ``make twotone`` runs it at the five corners. The figures
below are the trim runs above at the held code 5 (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, pd_off
     - IIP3, code 5
     - Post-distortion gain
   * - tt
     - 7.47 dBm
     - 11.23 dBm
     - 3.76 dB
   * - ss_hot
     - 6.14 dBm
     - 8.65 dBm
     - 2.51 dB
   * - ss_cold
     - 6.90 dBm
     - 9.73 dBm
     - 2.82 dB
   * - ff_cold
     - 10.61 dBm
     - 13.01 dBm
     - 2.39 dB
   * - ff_hot
     - 8.52 dBm
     - 12.80 dBm
     - 4.29 dB

The balanced core gives up post-distortion gain at 1 GHz against the circuit before it (5.62 dB at
tt), because the CG cascode and the drawn wiring turn outp's phase, which Mpd's drive follows
(doc/failures.rst). In the whole CI sign-off run (extracted core) the held code gives 3.76 dB at tt and at least
2.40 dB (ff_cold) at 1.0/1.1 GHz, 3.95 to 11.54 dB (4.58 dB at tt) at 0.4/0.5 GHz and 0.50 to
0.95 dB at 2.3/2.4 GHz, which the rows pd_gain, pd_gain_low, pd_gain_low_tt and pd_gain_high
hold. On the stress-aware schematic it gives 5.05 dB at tt and at least 1.30 dB (ff_cold).
The held code 5 gives less at the low pair than code 6 did (4.58 against 6.34 dB at tt), because
the DAC's re-fit lowered V_pd at tt by about 9 mV (doc/failures.rst).

The mismatch spread (``make twotone-mismatch``) was last run on the circuit before the CG cascode
(3.79 to 5.83 dB over 10 samples at tt) and has not been run on the balanced core. At the crossings
(doc/crossings.rst) the held code gives 2.55 to 5.06 dB, with fs_hot_low withheld.

Note that the optimum moves with what surrounds M2, not only with the DAC. Decoupling the
cascode's gate bias vcas with about 4.4 pF moved the best code at tt from 8 to 6 and took the PD gain of
code 8 down to 2.15 dB (doc/failures.rst). Run ``make trim`` again after every change to the core,
its layout or the bias block.

The first DAC
-------------

The first DAC put V_pd on a replica of Mpd with a constant current ratio a code. In a two-tone
sweep of every code at the five corners on the schematic, run with that DAC outside the project's
benches before the trim bench existed, the best code ran from 0 or below at ff_cold to 8 at ss_hot, and a code held from tt
cost up to 3.2 dB of IIP3 against pd_off at ff_cold. doc/failures.rst describes the change.
