// Trim decoder testbench
`timescale 1ns/1ps

module trim_decoder_tb;

    localparam int TAPS = 32;
    localparam int SLOPE_BITS = 4;
    localparam int SHOWN = 10;

    logic        en;
    logic [4:0]  icpt;
    logic [3:0]  slope;
    wire  [31:0] tap;
    wire  [3:0]  sl;
    wire         pd;

    trim_decoder dut (
        .en(en),
        .icpt(icpt),
        .slope(slope),
        .tap(tap),
        .sl(sl),
        .pd(pd)
    );

    string view;
    int vectors = 0;
    int failures = 0;
    int reset_checks = 0;

    // Report a mismatch, the first few in full
    task automatic fail(input string test, input logic [31:0] want_tap, input logic [3:0] want_sl,
                        input logic want_pd);
        failures++;
        if (failures <= SHOWN)
            $display("%s: FAIL %s en=%b icpt=%b slope=%b: tap=%h sl=%b pd=%b, expected tap=%h sl=%b pd=%b",
                     view, test, en, icpt, slope, tap, sl, pd, want_tap, want_sl, want_pd);
    endtask

    // Expected outputs while enabled: the tap whose index equals the code, and the slope bits as set
    task automatic check_enabled();
        logic [31:0] want_tap;
        logic [3:0] want_sl;
        for (int index = 0; index < TAPS; index++)
            want_tap[index] = (index == int'(icpt));
        for (int bit_index = 0; bit_index < SLOPE_BITS; bit_index++)
            want_sl[bit_index] = slope[bit_index];
        if (tap !== want_tap || sl !== want_sl || pd !== 1'b0)
            fail("enabled", want_tap, want_sl, 1'b0);
    endtask

    // Expected outputs while disabled: all taps and slope bits low, pd high, never x or z.
    // Icarus gives $isunknown of a concatenation as 1, so each output is tested on its own.
    task automatic check_disabled(input string test);
        if ($isunknown(tap) || $isunknown(sl) || $isunknown(pd)
                || tap !== '0 || sl !== '0 || pd !== 1'b1)
            fail(test, '0, '0, 1'b1);
    endtask

    initial begin
        if (!$value$plusargs("view=%s", view))
            view = "unnamed";

        // Every enable and code combination
        for (int enable = 0; enable < 2; enable++)
            for (int code = 0; code < TAPS; code++)
                for (int slope_code = 0; slope_code < 16; slope_code++) begin
                    en = enable[0];
                    icpt = code[4:0];
                    slope = slope_code[3:0];
                    #1;
                    if (en)
                        check_enabled();
                    else
                        check_disabled("disabled");
                    vectors++;
                end
        $display("%s: %0d vectors checked, %0d failures", view, vectors, failures);

        // Reset with the codes wholly unknown or floating
        en = 1'b0;
        icpt = 'x;
        slope = 'x;
        #1;
        check_disabled("reset codes x");
        reset_checks++;

        icpt = 'z;
        slope = 'z;
        #1;
        check_disabled("reset codes z");
        reset_checks++;

        // Reset with one code bit unknown over every value of the others
        for (int code = 0; code < 512; code++)
            for (int unknown = 0; unknown < 9; unknown++) begin
                logic [8:0] codes;
                codes = code[8:0];
                codes[unknown] = 1'bx;
                {icpt, slope} = codes;
                #1;
                check_disabled("reset one bit x");
                reset_checks++;
            end

        // Reset from an enabled state, codes going unknown as en falls
        en = 1'b1;
        icpt = 5'd21;
        slope = 4'd9;
        #1;
        en = 1'b0;
        icpt = 'x;
        slope = 'x;
        #1;
        check_disabled("reset after enable");
        reset_checks++;

        $display("%s: %0d reset checks, %0d failures in all", view, reset_checks, failures);
        $display("logic summary view=%s vectors=%0d reset_checks=%0d failures=%0d",
                 view, vectors, reset_checks, failures);
        $finish;
    end

endmodule
