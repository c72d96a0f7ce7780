// kobnc model two-tone testbench
`timescale 1ps / 1fs
`include "kobnc_coefficients.svh"

module model_tb;

    parameter real A1 = `KOBNC_A1;
    parameter real A2 = `KOBNC_A2;
    parameter real A3 = `KOBNC_A3;
    parameter real A1_OFF = `KOBNC_A1_OFF;
    parameter real A2_OFF = `KOBNC_A2_OFF;
    parameter real A3_PD_0 = `KOBNC_A3_PD_0;
    parameter real A3_PD_1 = `KOBNC_A3_PD_1;
    parameter real A3_PD_2 = `KOBNC_A3_PD_2;
    parameter real A3_PD_3 = `KOBNC_A3_PD_3;
    parameter real A3_PD_4 = `KOBNC_A3_PD_4;
    parameter real A3_PD_5 = `KOBNC_A3_PD_5;
    parameter real A3_PD_6 = `KOBNC_A3_PD_6;
    parameter real A3_PD_7 = `KOBNC_A3_PD_7;
    parameter real A3_PD_8 = `KOBNC_A3_PD_8;
    parameter real A3_PD_9 = `KOBNC_A3_PD_9;
    parameter real A3_PD_10 = `KOBNC_A3_PD_10;
    parameter real A3_PD_11 = `KOBNC_A3_PD_11;
    parameter real A3_PD_12 = `KOBNC_A3_PD_12;
    parameter real A3_PD_13 = `KOBNC_A3_PD_13;
    parameter real A3_PD_14 = `KOBNC_A3_PD_14;
    parameter real A3_PD_15 = `KOBNC_A3_PD_15;
    parameter real PD_DELAY = `KOBNC_PD_DELAY;
    parameter real PAD_RATIO = `KOBNC_PAD_RATIO;
    parameter real NF_DB = `KOBNC_NF_DB;
    parameter real PIN_DBM = -30.0;
    parameter real F1 = 1.0e9;
    parameter real F2 = 1.1e9;
    parameter real STEP = 1e-12;
    parameter real WINDOW_FROM = 10e-9;
    parameter real WINDOW_TO = 30e-9;
    parameter integer SEED = 1;
    parameter bit TONES_ON = 1;
    parameter bit SAMPLES_ON = 0;

    // Noise stays off for the two-tone run. The 50 MHz bin of a 20 ns window holds about
    // -93 dBm of the model's own noise, which would bury the third-order products near
    // -100 dBm at -30 dBm per tone. The noise figure is checked by a separate noise run.
    parameter bit NOISE_ON = 0;

    localparam real PI = 3.14159265358979323846;
    localparam integer STATES = 17;

    // pad amplitude of each tone
    localparam real POWER = 1.0e-3 * 10.0 ** (PIN_DBM / 10.0);
    localparam real EMF = 2.0 * $sqrt(2.0 * 50.0 * POWER);
    localparam real PAD = TONES_ON ? PAD_RATIO * EMF : 0.0;

    real rf_in = 0.0;
    real outp [0:STATES-1];
    real outn [0:STATES-1];

    // state 0 has the post-distortion off, state k + 1 holds code k
    genvar state_index;
    generate
        for (state_index = 0; state_index < STATES; state_index++) begin : state
            kobnc #(
                .A1(A1), .A2(A2), .A3(A3), .A1_OFF(A1_OFF), .A2_OFF(A2_OFF),
                .A3_PD_0(A3_PD_0), .A3_PD_1(A3_PD_1), .A3_PD_2(A3_PD_2), .A3_PD_3(A3_PD_3),
                .A3_PD_4(A3_PD_4), .A3_PD_5(A3_PD_5), .A3_PD_6(A3_PD_6), .A3_PD_7(A3_PD_7),
                .A3_PD_8(A3_PD_8), .A3_PD_9(A3_PD_9), .A3_PD_10(A3_PD_10), .A3_PD_11(A3_PD_11),
                .A3_PD_12(A3_PD_12), .A3_PD_13(A3_PD_13), .A3_PD_14(A3_PD_14), .A3_PD_15(A3_PD_15),
                .PD_DELAY(PD_DELAY), .PAD_RATIO(PAD_RATIO), .NF_DB(NF_DB), .SEED(SEED),
                .NOISE_ON(NOISE_ON)
            ) dut (
                .rf_in(rf_in),
                .code(state_index == 0 ? 4'd0 : 4'(state_index - 1)),
                .pd_off(state_index == 0 ? 1'b1 : 1'b0),
                .outp(outp[state_index]),
                .outn(outn[state_index])
            );
        end
    endgenerate

    // correlation frequencies: the pad at F1, then the output's four lines
    real frequency [0:4];
    real cosine_sum [0:STATES-1][0:4];
    real sine_sum [0:STATES-1][0:4];

    task automatic stop(input string message);
        $display("error: model_tb: %s", message);
        $fatal(1);
    endtask

    function automatic bit whole(input real cycles);
        return cycles >= 0.5 && $abs(cycles - $floor(cycles + 0.5)) < 1e-6;
    endfunction

    function automatic string state_name(input integer index);
        if (index == 0)
            return "off";
        return $sformatf("code%0d", index - 1);
    endfunction

    real time_s, value, phase, amplitude, span;
    integer first, last, k, i, s;

    initial begin
        // check the window
        span = WINDOW_TO - WINDOW_FROM;
        if (STEP <= 0.0 || WINDOW_FROM < 0.0 || span <= 0.0)
            stop("the window and the step must be positive and ordered");
        if (F1 <= 0.0 || F2 <= F1)
            stop("the tones must be ordered and above zero");
        if (!whole(span * F1) || !whole(span * F2) || !whole(span * (F2 - F1)))
            stop("the window must hold whole periods of both tones and their spacing");
        if (!whole(WINDOW_FROM / STEP + 1.0) || !whole(span / STEP))
            stop("the window must hold a whole number of steps");
        first = $rtoi(WINDOW_FROM / STEP + 0.5);
        last = first + $rtoi(span / STEP + 0.5);

        frequency[0] = F1;
        frequency[1] = 2.0 * F1 - F2;
        frequency[2] = F1;
        frequency[3] = F2;
        frequency[4] = 2.0 * F2 - F1;
        for (s = 0; s < STATES; s++)
            for (i = 0; i < 5; i++) begin
                cosine_sum[s][i] = 0.0;
                sine_sum[s][i] = 0.0;
            end

        // drive the tones and sample half a step later
        for (k = 0; k < last; k++) begin
            time_s = k * STEP;
            rf_in = PAD * ($cos(2.0 * PI * F1 * time_s) + $cos(2.0 * PI * F2 * time_s));
            #(0.5 * STEP * 1s);
            if (k >= first) begin
                for (s = 0; s < STATES; s++) begin
                    for (i = 0; i < 5; i++) begin
                        value = i == 0 ? rf_in : outp[s] - outn[s];
                        phase = 2.0 * PI * frequency[i] * time_s;
                        cosine_sum[s][i] += value * $cos(phase) * STEP;
                        sine_sum[s][i] += value * $sin(phase) * STEP;
                    end
                    if (SAMPLES_ON && s < 2)
                        $display("sample %s %.9e %.9e", state_name(s), time_s, outp[s] - outn[s]);
                end
            end
            #(0.5 * STEP * 1s);
        end

        // print each amplitude
        for (s = 0; s < STATES; s++) begin
            for (i = 0; i < 5; i++) begin
                amplitude = 2.0 / span * $sqrt(cosine_sum[s][i] ** 2 + sine_sum[s][i] ** 2);
                if (amplitude != amplitude || amplitude > 1.0e30)
                    stop($sformatf("the %s amplitude at %e Hz is not a number", state_name(s), frequency[i]));
                $display("tone %s %s %.9e %.9e", state_name(s), (i == 0) ? "pad" : "out", frequency[i],
                         amplitude);
            end
        end
        $display("model_tb: done");
        $finish(0);
    end

endmodule
