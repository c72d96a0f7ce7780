Crossings
=========

The five sign-off corners do not cover every combination that the specification's ranges allow. You
can run every bench of the macro once at the crossings below with ``make crossings``, which uses
bench/crossings.toml. It is run outside CI. The table gives the figures of that run, on the whole
macro with the extracted core and the held code 6 (the bias, buffer and bus are schematic). The PSR
column is the nominal circuit, without mismatch samples. Units are dB, except start-up (us, from the
10 us supply ramp), supply current (mA, buffer off) and buffer off (uA into two 50 ohm loads to
ground).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors, supply, temperature, res and cap
     - Gain
     - S11
     - NF
     - PSR
     - PD gain
     - Tone gain
     - Start-up
     - Supply
     - Buffer off
   * - ss_hot_high
     - ss, 1.89 V, 85 C, high
     - 13.65
     - -8.50
     - 4.08
     - -21.02
     - 3.63
     - 16.86
     - 7.58
     - 10.05
     - 1.48
   * - ff_hot_high
     - ff, 1.89 V, 85 C, low
     - 15.91
     - -8.71
     - 4.14
     - -12.78
     - 3.47
     - 17.24
     - 7.81
     - 14.48
     - 5.41
   * - tt_rc_high
     - tt, 1.80 V, 27 C, high
     - 14.22
     - -8.71
     - 3.62
     - -21.17
     - 3.97
     - 17.14
     - 8.11
     - 9.09
     - 1.41
   * - tt_rc_low
     - tt, 1.80 V, 27 C, low
     - 15.97
     - -8.80
     - 3.71
     - -12.46
     - 6.88
     - 17.43
     - 8.47
     - 13.20
     - 1.41
   * - fs_hot_low
     - fs, 1.71 V, 85 C, low
     - 15.79
     - -8.67
     - 4.11
     - -13.50
     - 5.11
     - 17.26
     - 8.81
     - 14.36
     - 1.98
   * - sf_hot_low
     - sf, 1.71 V, 85 C, low
     - 15.79
     - -8.75
     - 4.12
     - -12.18
     - 5.54
     - 17.06
     - 8.85
     - 14.06
     - 1.09
   * - fs_hot_high
     - fs, 1.71 V, 85 C, high
     - 13.57
     - -8.43
     - 4.04
     - -22.27
     - 3.40
     - 16.80
     - 8.26
     - 9.87
     - 1.98
   * - sf_hot_high
     - sf, 1.71 V, 85 C, high
     - 13.79
     - -8.53
     - 4.06
     - -20.46
     - 3.70
     - 16.81
     - 8.43
     - 9.68
     - 1.09
   * - ff_cold_low
     - ff, 1.71 V, -40 C, low
     - 16.21
     - -8.67
     - 3.26
     - -12.52
     - 5.03
     - 17.73
     - 9.17
     - 11.48
     - 1.26

Every crossing meets the specification's limits (gain at least 10 dB, S11 at most -8 dB, NF at most
4.5 dB, PSR at most -10 dB), the whole-circuit tone gain, start-up within 12 us, the buffer-off
limit of 10 uA, and a post-distortion gain that is never negative. No block stopped working. Note
that the supply current rises to 14.48 mA at ff, 85 C, 1.89 V and 14.36 mA at fs, 85 C, 1.71 V with
low resistors, because the constant-gm reference runs up to 40% above its tt current there. The
supply-current limit of 13 mA applies at the typical corner (10.71 mA), so these crossings are
recorded and not mended. The smallest post-distortion gain, 3.40 dB at fs, 85 C, 1.71 V with high
resistors, is above the 0 dB that the held code must keep away from the typical corner. The figures
are from ``make crossings`` after the code was trimmed to 6.
