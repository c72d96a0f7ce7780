// kobnc model self-check
`timescale 1ps / 1fs
`include "kobnc_coefficients.svh"

module model_check;

    real rf_in = 0.0;
    logic [3:0] code = 4'd0;
    logic pd_off = 1'b1;
    real outp, outn;
    integer checks = 0;
    integer failures = 0;

    kobnc #(.NOISE_ON(0)) dut (
        .rf_in(rf_in), .code(code), .pd_off(pd_off), .outp(outp), .outn(outn)
    );

    function automatic bit not_a_number(input real value);
        return value != value;
    endfunction

    // Mpd's third-order coefficient at each code, as the coefficients file gives it
    function automatic real pd_coefficient(input integer value);
        case (value)
            0: return `KOBNC_A3_PD_0;
            1: return `KOBNC_A3_PD_1;
            2: return `KOBNC_A3_PD_2;
            3: return `KOBNC_A3_PD_3;
            4: return `KOBNC_A3_PD_4;
            5: return `KOBNC_A3_PD_5;
            6: return `KOBNC_A3_PD_6;
            7: return `KOBNC_A3_PD_7;
            8: return `KOBNC_A3_PD_8;
            9: return `KOBNC_A3_PD_9;
            10: return `KOBNC_A3_PD_10;
            11: return `KOBNC_A3_PD_11;
            12: return `KOBNC_A3_PD_12;
            13: return `KOBNC_A3_PD_13;
            14: return `KOBNC_A3_PD_14;
            default: return `KOBNC_A3_PD_15;
        endcase
    endfunction

    task automatic check_that(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("error: model_check: %s", name);
        end
    endtask

    // hold a pad voltage past the branch delay and return outp - outn
    task automatic settle(input real level, output real value);
        rf_in = level;
        #1000;
        value = outp - outn;
        if (not_a_number(outp) || not_a_number(outn))
            value = outp;
    endtask

    real level, got, want, first, other;
    integer value, index;

    initial begin
        // compare each code's series with the coefficients, at two pad levels
        pd_off = 1'b0;
        for (value = 0; value < 16; value++) begin
            code = value[3:0];
            for (index = 0; index < 2; index++) begin
                level = index == 0 ? 0.05 : -0.03;
                settle(level, got);
                want = `KOBNC_A1 * level + `KOBNC_A2 * level ** 2 + (`KOBNC_A3 + pd_coefficient(value)) * level ** 3;
                check_that($sformatf("code %0d at %.2f V gives %.9e, not %.9e", value, level, got, want),
                       !not_a_number(got) && $abs(got - want) <= 1e-9 * $abs(want) + 1e-15);
            end
        end

        // pd_off overrides the code
        pd_off = 1'b1;
        code = 4'd0;
        settle(0.05, first);
        want = `KOBNC_A1_OFF * 0.05 + `KOBNC_A2_OFF * 0.05 ** 2 + `KOBNC_A3 * 0.05 ** 3;
        check_that($sformatf("pd_off gives %.9e, not %.9e", first, want),
               !not_a_number(first) && $abs(first - want) <= 1e-9 * $abs(want));
        for (value = 1; value < 16; value++) begin
            code = value[3:0];
            settle(0.05, other);
            check_that($sformatf("pd_off with code %0d gives %.9e, not %.9e", value, other, first), other == first);
        end
        code = 4'bx1x0;
        settle(0.05, other);
        check_that("pd_off with an unknown code is not read as pd_off", other == first);

        // unknown inputs drive NaN
        pd_off = 1'b0;
        settle(0.05, got);
        check_that("an unknown code with pd_off low gives a number", not_a_number(got));
        code = 4'd5;
        pd_off = 1'bx;
        settle(0.05, got);
        check_that("an unknown pd_off gives a number", not_a_number(got));
        pd_off = 1'bz;
        settle(0.05, got);
        check_that("a floating pd_off gives a number", not_a_number(got));

        // report
        if (failures == 0)
            $display("model_check: %0d checks pass", checks);
        else
            $display("error: model_check: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
