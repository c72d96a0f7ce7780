// kobnc real-number model
`timescale 1ps / 1fs
`include "kobnc_coefficients.svh"

// The model holds near 1 GHz only: its coefficients come from single-tone runs at 1.0 GHz, and it
// has no memory other than the post-distortion branch's delay. Its two-tone IIP3 (1.0 and 1.1 GHz,
// -30 dBm each) less the transistors' on the extracted core, from the model bench at each corner:
//
//   corner    pd_off     held code   PD gain
//   tt        -0.02 dB   -0.02 dB    +0.01 dB
//   ss_hot    -0.28 dB   -0.46 dB    -0.19 dB
//   ss_cold   -0.24 dB   -0.02 dB    +0.22 dB
//   ff_cold   -0.27 dB   +1.04 dB    +1.30 dB
//   ff_hot    -0.01 dB   +0.72 dB    +0.72 dB
module kobnc #(
    parameter real A1 = `KOBNC_A1,
    parameter real A2 = `KOBNC_A2,
    parameter real A3 = `KOBNC_A3,
    parameter real A1_OFF = `KOBNC_A1_OFF,
    parameter real A2_OFF = `KOBNC_A2_OFF,
    parameter real A3_PD_0 = `KOBNC_A3_PD_0,
    parameter real A3_PD_1 = `KOBNC_A3_PD_1,
    parameter real A3_PD_2 = `KOBNC_A3_PD_2,
    parameter real A3_PD_3 = `KOBNC_A3_PD_3,
    parameter real A3_PD_4 = `KOBNC_A3_PD_4,
    parameter real A3_PD_5 = `KOBNC_A3_PD_5,
    parameter real A3_PD_6 = `KOBNC_A3_PD_6,
    parameter real A3_PD_7 = `KOBNC_A3_PD_7,
    parameter real A3_PD_8 = `KOBNC_A3_PD_8,
    parameter real A3_PD_9 = `KOBNC_A3_PD_9,
    parameter real A3_PD_10 = `KOBNC_A3_PD_10,
    parameter real A3_PD_11 = `KOBNC_A3_PD_11,
    parameter real A3_PD_12 = `KOBNC_A3_PD_12,
    parameter real A3_PD_13 = `KOBNC_A3_PD_13,
    parameter real A3_PD_14 = `KOBNC_A3_PD_14,
    parameter real A3_PD_15 = `KOBNC_A3_PD_15,
    parameter real PD_DELAY = `KOBNC_PD_DELAY,
    parameter real PAD_RATIO = `KOBNC_PAD_RATIO,
    parameter real NF_DB = `KOBNC_NF_DB,
    parameter real RS = 50.0,
    parameter real NOISE_STEP = 10e-12,
    parameter integer SEED = 0,
    parameter bit NOISE_ON = 1,
    parameter real VCM = 1.8
) (
    input real rf_in,
    input logic [3:0] code,
    input logic pd_off,
    output real outp,
    output real outn
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;

    // input-referred noise (Friis, noise-figure definition)
    // The amplifier's own noise referred to the source EMF is (F - 1) times the source's
    // 4*k*T0*RS per hertz; the pad sees PAD_RATIO of it, over the band 1/(2*NOISE_STEP) of the hold.
    localparam real NOISE_FACTOR = 10.0 ** (NF_DB / 10.0);
    localparam real NOISE_SIGMA = PAD_RATIO * $sqrt((NOISE_FACTOR - 1.0) * 4.0 * BOLTZMANN * T0 * RS /
                                                    (2.0 * NOISE_STEP));

    real noise = 0.0;
    integer seed;

    // seed each instance from its own name unless SEED is given
    function automatic integer name_seed(input string name);
        integer hash = 17;
        for (int i = 0; i < name.len(); i++)
            hash = (hash * 31 + name[i]) % 1000003;
        return hash;
    endfunction

    // hold a Gaussian sample every NOISE_STEP
    initial begin
        seed = SEED != 0 ? SEED : name_seed($sformatf("%m"));
        if (NOISE_ON) begin
            forever begin
                noise = NOISE_SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
                #(NOISE_STEP * 1s);
            end
        end
    end

    // Mpd's third-order coefficient at each code
    function automatic real a3_pd(input logic [3:0] value);
        case (value)
            4'd0: return A3_PD_0;
            4'd1: return A3_PD_1;
            4'd2: return A3_PD_2;
            4'd3: return A3_PD_3;
            4'd4: return A3_PD_4;
            4'd5: return A3_PD_5;
            4'd6: return A3_PD_6;
            4'd7: return A3_PD_7;
            4'd8: return A3_PD_8;
            4'd9: return A3_PD_9;
            4'd10: return A3_PD_10;
            4'd11: return A3_PD_11;
            4'd12: return A3_PD_12;
            4'd13: return A3_PD_13;
            4'd14: return A3_PD_14;
            default: return A3_PD_15;
        endcase
    endfunction

    // select the coefficient set
    real a1, a2, a3_post;
    assign a1 = pd_off ? A1_OFF : A1;
    assign a2 = pd_off ? A2_OFF : A2;
    assign a3_post = pd_off ? 0.0 : a3_pd(code);

    // delay the post-distortion branch's drive
    // Mpd's gate follows outp through Cpd, so its cube lags the CS path's by PD_DELAY; a
    // negative delay puts the lag on the CS path instead. Transport delays keep every sample.
    real x, x_cs, x_pd;
    assign x = rf_in + noise;
    always @(x) begin
        x_cs <= #((PD_DELAY < 0.0 ? -PD_DELAY : 0.0) * 1s) x;
        x_pd <= #((PD_DELAY > 0.0 ? PD_DELAY : 0.0) * 1s) x;
    end

    // power series on the pad voltage (Razavi, RF Microelectronics, ch. 2)
    // With the post-distortion off, its two-tone IIP3 in pad amplitude is sqrt(4/3 * |a1/a3|).
    real y;
    assign y = a1 * x + a2 * x * x + A3 * x_cs * x_cs * x_cs + a3_post * x_pd * x_pd * x_pd;

    // differential output on the common mode
    // An unknown pd_off, or an unknown code while pd_off is low, drives NaN to the outputs,
    // because a real select on x returns 0.0 and would pass as a valid state. With pd_off
    // high the code is not read, as in the macro, where V_pd is pulled to vss.
    logic unknown;
    assign unknown = $isunknown(pd_off) || (pd_off !== 1'b1 && $isunknown(code));
    assign outp = unknown ? $bitstoreal(64'h7ff8_0000_0000_0000) : VCM + y / 2.0;
    assign outn = unknown ? $bitstoreal(64'h7ff8_0000_0000_0000) : VCM - y / 2.0;

endmodule
