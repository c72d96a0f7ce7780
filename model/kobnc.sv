// kobnc real-number model
`timescale 1ps / 1fs
`include "kobnc_coefficients.svh"

module kobnc #(
    parameter real A1 = `KOBNC_A1,
    parameter real A2 = `KOBNC_A2,
    parameter real A3 = `KOBNC_A3,
    parameter real A1_OFF = `KOBNC_A1_OFF,
    parameter real A2_OFF = `KOBNC_A2_OFF,
    parameter real A3_OFF = `KOBNC_A3_OFF,
    parameter real NF_DB = `KOBNC_NF_DB,
    parameter real RS = 50.0,
    parameter real NOISE_STEP = 10e-12,
    parameter integer SEED = 1,
    parameter bit NOISE_ON = 1,
    parameter real VCM = 1.8
) (
    input real rf_in,
    input logic pd_off,
    output real outp,
    output real outn
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;

    // input-referred noise (Friis, noise-figure definition)
    // A matched source puts k*T0*RS per hertz on the pad, so the amplifier's own noise
    // referred there is (F - 1) times that, taken over the band 1/(2*NOISE_STEP) of the hold.
    localparam real NOISE_FACTOR = 10.0 ** (NF_DB / 10.0);
    localparam real NOISE_SIGMA = $sqrt((NOISE_FACTOR - 1.0) * BOLTZMANN * T0 * RS / (2.0 * NOISE_STEP));

    real noise = 0.0;
    integer seed = SEED;

    // hold a Gaussian sample every NOISE_STEP
    initial begin
        if (NOISE_ON) begin
            forever begin
                noise = NOISE_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
                #(NOISE_STEP * 1s);
            end
        end
    end

    // select the coefficient set
    real a1, a2, a3;
    assign a1 = pd_off ? A1_OFF : A1;
    assign a2 = pd_off ? A2_OFF : A2;
    assign a3 = pd_off ? A3_OFF : A3;

    // power series on the pad voltage (Razavi, RF Microelectronics, ch. 2)
    // Its two-tone IIP3 in pad amplitude is sqrt(4/3 * |a1/a3|).
    real x, y;
    assign x = rf_in + noise;
    assign y = a1 * x + a2 * x * x + a3 * x * x * x;

    // differential output on the common mode
    // An unknown pd_off drives NaN to the outputs, because a real select on x returns 0.0
    // and would pass as a valid state.
    assign outp = $isunknown(pd_off) ? $bitstoreal(64'h7ff8_0000_0000_0000) : VCM + y / 2.0;
    assign outn = $isunknown(pd_off) ? $bitstoreal(64'h7ff8_0000_0000_0000) : VCM - y / 2.0;

endmodule
