Post-distortion trim and linearity
==================================

Mpd cancels the compressive third-order term of the CS path, and its gate bias comes from the V_pd
DAC. The DAC's string hangs from 0.76 of the voltage of a diode-connected device of M2's length, so
the code that cancels best stays the same over process, supply and temperature. You trim the code
once, at tt and 27 C, and the macro holds it at every corner. Every figure on this page is a two-tone
transient on the whole macro with the extracted core (the bias, buffer and bus are schematic): tones
at 1.0 and 1.1 GHz, -30 dBm each, available from 50 ohm through the pad, with IIP3 taken from the
larger of the two third-order products.

Trim
----

``make trim`` runs the trim bench (bench/trim.tcl) at tt. It sweeps pd_off and all 16 codes, picks
the code with the highest IIP3, and writes it to bench/trim_code.spice, which the testbenches
include. ``make trim-corners`` runs the same sweep at the other four corners and writes nothing. The
table gives IIP3 in dBm from those runs on the extracted core, with the best code of each corner in
bold. The held code is 6. The best code is 6 at tt and ff_cold, 7 at ss_hot and ss_cold and 5 at
ff_hot, so the held code is within one code of the best everywhere; against each corner's best it
gives up 0.20 dB at ss_hot, 0.70 dB at ss_cold and 0.37 dB at ff_hot. The DAC's shaping was not
fitted again for this spread, which is one step of the string.

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pd_off
     - 6.87
     - 5.84
     - 6.65
     - 8.63
     - 7.85
   * - code 0
     - 7.68
     - 6.61
     - 6.95
     - 8.58
     - 8.89
   * - code 1
     - 8.03
     - 6.84
     - 7.22
     - 8.94
     - 9.30
   * - code 2
     - 8.50
     - 7.14
     - 7.57
     - 9.44
     - 9.87
   * - code 3
     - 9.15
     - 7.54
     - 8.04
     - 10.16
     - 10.71
   * - code 4
     - 10.04
     - 8.04
     - 8.66
     - 11.23
     - 11.92
   * - code 5
     - 11.29
     - 8.61
     - 9.53
     - 13.01
     - **13.38**
   * - code 6
     - **12.48**
     - 9.15
     - 10.58
     - **15.93**
     - 13.01
   * - code 7
     - 11.22
     - **9.35**
     - **11.28**
     - 14.28
     - 10.78
   * - code 8
     - 9.01
     - 8.93
     - 10.25
     - 10.62
     - 8.85
   * - code 9
     - 7.19
     - 8.09
     - 8.24
     - 8.21
     - 7.43
   * - code 10
     - 5.80
     - 7.27
     - 6.42
     - 6.37
     - 6.45
   * - code 11
     - 4.76
     - 6.68
     - 4.95
     - 4.88
     - 5.86
   * - code 12
     - 4.04
     - 6.41
     - 3.76
     - 3.64
     - 5.67
   * - code 13
     - 3.63
     - 6.52
     - 2.81
     - 2.62
     - 5.92
   * - code 14
     - 3.55
     - 7.09
     - 2.09
     - 1.81
     - 6.78
   * - code 15
     - 3.84
     - 8.16
     - 1.59
     - 1.21
     - 8.63

Held code at every corner
-------------------------

The own rows pd_gain_tt (at least 3 dB at tt) and pd_gain (at least 0 dB at every corner) judge the
two-tone bench bench/twotone.sp in CI. ``make twotone`` runs it at the five corners. The figures
below are from the sign-off run (``signoff run signoff/kobnc.toml``, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, pd_off
     - IIP3, code 6
     - Post-distortion gain
   * - tt
     - 6.87 dBm
     - 12.48 dBm
     - 5.62 dB
   * - ss_hot
     - 5.84 dBm
     - 9.15 dBm
     - 3.32 dB
   * - ss_cold
     - 6.65 dBm
     - 10.58 dBm
     - 3.93 dB
   * - ff_cold
     - 8.63 dBm
     - 15.93 dBm
     - 7.30 dB
   * - ff_hot
     - 7.85 dBm
     - 13.01 dBm
     - 5.16 dB

On the stress-aware schematic (``signoff run signoff/kobnc_stress.toml``), which carries each
device's drawn sa, sb and sd, the held code gains 7.10 dB at tt and 4.25 to 8.90 dB at the other
corners.

Over 10 mismatch samples at tt (``make twotone-mismatch``, extracted core), the post-distortion
gain of the held code runs from 3.79 to 5.83 dB (sigma 0.59 dB), and the IIP3 at the held code from
9.49 to 13.04 dBm. The crossings (doc/crossings.rst) give 3.40 to 6.88 dB.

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
