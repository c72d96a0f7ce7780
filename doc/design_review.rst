Design review
=============

The plan was reviewed before any circuit existed, by hand calculation against the specification.
A second review of the plan added three cases. This table keeps each fault found, how severe it
is, how the design answers it, and the test or run that shows the answer. Figures name their run.
"signoff run" means ``signoff run signoff/kobnc.toml`` on the schematic (junction areas and
estimated wire loads, no layout), at tt, ss_hot, ss_cold and ff_cold.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt, a post-distortion current of tens of uA from the top code lifts IIP3 by only 0.4 to
       2.2 dB, and a weak-inversion Mpd sized for more adds 0.3 pF at outp.
     - serious
     - M2 is cascoded and biased where its third-order term is small and compressive. Mpd
       (54/0.3 um) is sized from the measured a3 with post-distortion off, and the DAC puts the
       best code mid-range.
     - ``make a3`` (whole macro at tt, schematic): \|a3\| is 39.3 with pd_off and 8.43 at the held
       code 7, so the pad-referred IIP3 rises from 3.86 to 10.58 dBm (6.7 dB). The model rows iip3
       and iip3_pd_gain are pending.
   * - 2
     - At ss_hot and 2.5 GHz the input carries 0.8 to 1.2 pF, not 0.37 pF, and S11 reaches -7.4 dB.
     - serious
     - Cascoded M2, so its Miller capacitance is near 2 Cgd. Lin is 60 nH.
     - s11 row: -9.79 dB worst, at ss_hot (signoff run).
   * - 3
     - At ss_hot and 0.3 GHz the NF reaches 4.6 to 4.8 dB with a 40 nH Lin and N below 3.5.
     - serious
     - Lin of 60 nH, cascode, gm2 of 85 mS (N near 4) with R1 = 190 ohm and R2 = 48 ohm.
     - nf row: 4.25 dB worst, at ss_hot and 0.3 GHz (signoff run).
   * - 4
     - At ss_hot a resistor temperature on the source is ignored by .noise, so a true 5.1 dB reads
       4.5 dB.
     - serious
     - The source resistor is noiseless and the NF is referred to a 290 K source, with the circuit
       at the corner temperature.
     - Tests nf_matched_290k_hot and nf_matched_290k_cold: a noiseless 50 ohm source into a 50 ohm
       load held at 290 K reads 3.010 dB at 85 C and at -40 C. The load needs dtemp, since .noise
       ignores the instance parameter temp. A load at the circuit temperature reads 3.493 dB at
       85 C (test nf_load_at_circuit_temperature), as it should.
   * - 5
     - With buf_en low and bufp and bufn each into 50 ohm to ground, the followers stay on and the
       supply current reaches about 30 mA.
     - serious
     - A pfet drain header off when buf_en is low, sinks pulled off, and a 1 uA keeper that holds
       the follower drains at vdd.
     - buffer_off row: 1.0 to 2.0 uA into the two loads; the whole macro then draws 10.47 mA at tt,
       the same as with the 100 ohm differential tester (signoff run).
   * - 6
     - A reference stuck at zero settles early on leakage and passes settle_us, and a dead core
       passes psr.
     - minor
     - Every testbench prints figures only when the reference, M1 and M2 currents are within 30%
       of design. settle_us needs the reference to pass half its design current and the start-up
       device to fall under 1% of it.
     - startup row: 8.97 us worst, at ss_cold (signoff run). Fault startup_unconnected fails the
       function_tt row. Tests settle_dead_reference and settle_startup_stuck.
   * - 7
     - At tt, Lin's DC resistance lifts rf_in, so M1 runs 20% low and the CG path loses about
       1 dB.
     - minor
     - The replica carries 472 ohm (20 times Lin's 23.6 ohm) in its source.
     - Operating point of the ac testbench at tt: the CG current is 2.18 mA; gain and s11 rows.
   * - 8
     - Without a cascode the two outputs' resistances differ, and the supply reaches the
       differential output at -12 dB.
     - minor
     - The cascode of finding 2, equal drops I1*R1 and I2*R2 and equal output time constants.
     - psr row: -14.9 dB worst, at ss_cold in sample 5 of 10 (signoff run).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gain testbench left out the test buffer, whose follower gates load outp and outn, so the
       gain row could pass while the macro misses 10 dB at ss_hot and 2.5 GHz.
     - serious
     - ac.sp and noise.sp simulate the whole macro: core, bias, buffer (off) and bus, with the pad
       and the 300 fF loads. The model's sweep netlist must do the same.
     - gain row: 12.90 dB worst, at ss_hot (signoff run). The model's netlist is pending.
   * - 2
     - A real a3 fitted to the fundamental's amplitude misses the part of Mpd's third-order current
       that lags M2's, so it overstates the post-distortion gain and misleads the trim.
     - serious
     - a1 and a3 are fitted from the fundamental's magnitude and phase, and the best code is the
       one with the smallest complex \|a3\|.
     - Test fit_series recovers a known complex series. ``make a3`` shows the effect: a3/a1 turns
       from -180 deg with pd_off to -93 deg at code 7. The model and its trim are pending.
   * - 3
     - No testbench turned the buffer on or selected a bus input, so a dead buffer or swapped
       selects would pass every row.
     - serious
     - top.sp steps the bus through 01, 10 and 11 and turns the buffer on after the tone is
       measured. It prints gain_db only when every reading is inside its window.
     - Rows buffer_gain (-7.77 dB worst, ss_hot), bus_vpd, bus_sense and bus_copy (0.94 worst,
       ss_cold) (signoff run).

Post-distortion range
---------------------

``make a3`` sweeps pd_off and every code at tt with single tones at 1.0 GHz from -35 to -15 dBm
available, and fits the complex series on the pad voltage. The table gives its figures, from the
whole macro on the schematic.

.. list-table::
   :header-rows: 1

   * - State
     - \|a1\|
     - \|a3\|
     - Angle of a3/a1
     - IIP3 at the pad
   * - pd_off
     - 7.18
     - 39.3
     - -180 deg
     - 3.86 dBm
   * - code 0
     - 7.17
     - 32.7
     - -178 deg
     - 4.66 dBm
   * - code 6
     - 7.21
     - 9.86
     - -138 deg
     - 9.89 dBm
   * - code 7 (held)
     - 7.22
     - 8.43
     - -93 deg
     - 10.58 dBm
   * - code 8
     - 7.24
     - 12.2
     - -58 deg
     - 8.99 dBm
   * - code 11
     - 7.34
     - 24.2
     - -35 deg
     - 6.08 dBm
   * - code 15
     - 7.58
     - 8.48
     - -119 deg
     - 10.76 dBm

The DAC steps V_pd by 13.7 mV a code, about a factor of 1.35 in Mpd's current at 27 C. In the sizing
runs of the core alone (ideal bias currents, kept outside the project) Mpd carried 18.9 uA at
code 7 and 166 uA at code 15, and V_pd ran from 0.503 V at code 0 to 0.599 V at code 7. The best
code is mid-range, with the cancelling current reached near code 7 and at least three times
headroom each way. Note that \|a3\| has a second minimum at code 15. Mpd's third-order term peaks
near code 11 and falls again as Mpd moves toward moderate inversion, so the cancellation passes
through near-cancellation a second time. A trim that searches the whole range must prefer the first minimum
from code 0.
