Crossings
=========

The five sign-off corners do not cover every combination that the specification's ranges allow. You
can run every bench of the macro once at the crossings below with ``make crossings``, which uses
bench/crossings.toml. It is run outside CI. It stops at the first bench with a row not measured,
which is ac (at fs_hot_low, below), so run ``signoff sim bench/crossings.toml BENCH`` for each later
bench (noise, psr, buffer_off, twotone, top). The table gives the figures of those runs, on the whole
macro with the extracted core and the held code 5 (the bias, buffer and bus are schematic). The PSR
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
     - 12.28
     - -8.59
     - 4.15
     - -32.44
     - 2.55
     - 16.28
     - 7.34
     - 10.09
     - 1.48
   * - ff_hot_high
     - ff, 1.89 V, 85 C, low
     - 14.68
     - -9.76
     - 4.19
     - -24.04
     - 3.36
     - 16.94
     - 7.53
     - 14.51
     - 5.41
   * - tt_rc_high
     - tt, 1.80 V, 27 C, high
     - 12.86
     - -9.10
     - 3.67
     - -31.43
     - 2.80
     - 16.67
     - 7.78
     - 9.06
     - 1.41
   * - tt_rc_low
     - tt, 1.80 V, 27 C, low
     - 14.95
     - -9.77
     - 3.75
     - -26.03
     - 5.06
     - 17.18
     - 8.13
     - 13.31
     - 1.41
   * - fs_hot_low
     - fs, 1.71 V, 85 C, low
     - withheld
     - withheld
     - withheld
     - withheld
     - withheld
     - withheld
     - withheld
     - withheld
     - withheld
   * - sf_hot_low
     - sf, 1.71 V, 85 C, low
     - 14.60
     - -9.57
     - 4.17
     - -25.87
     - 4.59
     - 16.65
     - 8.46
     - 14.26
     - 1.09
   * - fs_hot_high
     - fs, 1.71 V, 85 C, high
     - 12.38
     - -8.77
     - 4.10
     - -30.95
     - 2.81
     - 16.39
     - 8.09
     - 9.99
     - 1.98
   * - sf_hot_high
     - sf, 1.71 V, 85 C, high
     - 12.53
     - -8.85
     - 4.12
     - -30.84
     - 3.07
     - 16.45
     - 8.04
     - 9.72
     - 1.09
   * - ff_cold_low
     - ff, 1.71 V, -40 C, low
     - 15.66
     - -10.11
     - 3.27
     - -23.57
     - 3.71
     - 17.61
     - 8.88
     - 11.47
     - 1.26

At fs, 1.71 V, 85 C with low resistors, the bias block's cascode XMcasccas, which feeds vcas, has
7.9 mV of Vds over Vdsat, under the 50 mV that each bench's operating-point check asks (the
bias_margin row asks 100 mV at the sign-off corners). Every bench therefore withholds its figures
there. This crossing is not mended yet, and it stands in signoff/pending.

Every other crossing meets the specification's limits (gain at least 10 dB, S11 at most -8 dB, NF
at most 4.5 dB, PSR at most -10 dB), the whole-circuit tone gain, start-up within 12 us, the
buffer-off limit of 10 uA, and a post-distortion gain that is never negative. Note that the supply
current rises to 14.51 mA at ff, 85 C, 1.89 V, to 14.26 mA at sf, 85 C, 1.71 V and to 13.31 mA at
tt, 27 C, 1.80 V, each with low resistors, because the constant-gm reference runs up to 34% above
its tt current there. The supply-current limit of 13 mA applies at the typical corner (10.73 mA,
``signoff sim signoff/kobnc.toml top --corner tt``), so these crossings are recorded and not
mended. The smallest post-distortion gain, 2.55 dB at ss, 85 C, 1.89 V with high resistors, is
above the 0 dB that the held code must keep away from the typical corner.
