Crossings
=========

The five sign-off corners do not cover every combination that the specification's ranges allow. You
can run every bench of the macro once at the crossings below with ``make crossings``, which uses
bench/crossings.toml. It is run outside CI. The table gives the figures of that run, on the whole
macro with the extracted core and the held code 8 (the bias, buffer and bus are schematic). The PSR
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
     - 12.83
     - -8.59
     - 3.90
     - -24.0
     - 3.94
     - 16.55
     - 7.98
     - 10.07
     - 1.48
   * - ff_hot_high
     - ff, 1.89 V, 85 C, low
     - 15.49
     - -8.76
     - 4.08
     - -21.3
     - 2.69
     - 16.74
     - 8.15
     - 13.47
     - 5.41
   * - tt_rc_high
     - tt, 1.80 V, 27 C, high
     - 13.40
     - -8.78
     - 3.47
     - -23.4
     - 4.17
     - 16.89
     - 8.28
     - 9.05
     - 1.41
   * - tt_rc_low
     - tt, 1.80 V, 27 C, low
     - 15.80
     - -8.83
     - 3.56
     - -22.8
     - 6.02
     - 17.09
     - 8.68
     - 13.04
     - 1.41
   * - fs_hot_low
     - fs, 1.71 V, 85 C, low
     - 15.36
     - -8.68
     - 3.94
     - -22.4
     - 5.65
     - 17.01
     - 9.14
     - 14.18
     - 1.98
   * - sf_hot_low
     - sf, 1.71 V, 85 C, low
     - 15.42
     - -8.74
     - 4.00
     - -22.4
     - 5.54
     - 16.61
     - 8.99
     - 13.17
     - 1.09
   * - fs_hot_high
     - fs, 1.71 V, 85 C, high
     - 12.76
     - -8.53
     - 3.88
     - -23.5
     - 3.76
     - 16.54
     - 8.55
     - 9.80
     - 1.98
   * - sf_hot_high
     - sf, 1.71 V, 85 C, high
     - 12.74
     - -8.55
     - 3.96
     - -23.5
     - 4.20
     - 16.34
     - 8.57
     - 9.13
     - 1.09
   * - ff_cold_low
     - ff, 1.71 V, -40 C, low
     - 15.88
     - -8.75
     - 3.19
     - -20.9
     - 5.52
     - 17.36
     - 9.02
     - 11.09
     - 1.26

Every crossing meets the specification's limits (gain at least 10 dB, S11 at most -8 dB, NF at most
4.5 dB, PSR at most -10 dB), the whole-circuit tone gain, start-up within 12 us, the buffer-off
limit of 10 uA, and a post-distortion gain that is never negative. No block stopped working. Note
that the supply current rises to 14.18 mA at fs, 85 C, 1.71 V with low resistors and 13.47 mA at ff,
85 C, 1.89 V, because the constant-gm reference runs up to 40% above its tt current there. The
supply-current limit of 13 mA applies at the typical corner (10.6 mA), so these crossings are
recorded and not mended. The smallest post-distortion gain, 2.7 dB at ff, 85 C, 1.89 V, is above
the 0 dB that the held code must keep away from the typical corner.
