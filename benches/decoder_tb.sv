// ==============================================================================
// decoder_tb.sv    Self-checking bench of the band decoder
// ==============================================================================

`timescale 1ns/1ps

module decoder_tb;

    import decoder_reference::*;

    localparam int STATES    = 32;
    localparam int SETTLE_NS = 1;
    localparam int SHOWN     = 20;

    // En is low and the code unknown from time zero, before any process runs
    logic [3:0]       code = 'x;
    logic             en   = 1'b0;
    logic [LINES-1:0] therm;
    logic [LINES-1:0] therm_b;

    int failures        = 0;
    int unknown_outputs = 0;
    int reset_checks    = 0;
    int function_checks = 0;
    int shown           = 0;

    dahlo_decoder dut (
        .code    (code),
        .en      (en),
        .therm   (therm),
        .therm_b (therm_b)
    );

    // ------------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------------

    task automatic show(string phase, string name, int line, logic value, logic expected);
        if (shown < SHOWN) begin
            $display("mismatch: %s code %b en %b %s[%0d] = %b, expected %b",
                     phase, code, en, name, line, value, expected);
        end
        shown++;
    endtask

    // In the reset phase an unknown or floating output counts as unknown, a
    // wrong known level as a failure; in the function phase both are failures.
    task automatic judge(string phase, string name, int line, logic value, logic expected);
        if (value !== expected) begin
            if (phase == "reset" && $isunknown(value)) begin
                unknown_outputs++;
            end else begin
                failures++;
            end
            show(phase, name, line, value, expected);
        end
    endtask

    task automatic check(string phase);
        logic [LINES-1:0] expected;
        expected = therm_of(code, en);
        for (int line = 0; line < LINES; line++) begin
            judge(phase, "therm", line, therm[line], expected[line]);
            judge(phase, "therm_b", line, therm_b[line], ~expected[line]);
        end
        if (phase == "reset") begin
            reset_checks++;
        end else begin
            function_checks++;
        end
    endtask

    task automatic apply(int state);
        code = 4'(state >> 1);
        en   = state[0];
        #SETTLE_NS;
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    initial begin
        // Reset
        #SETTLE_NS;
        check("reset");

        // Every ordered pair of code and enable states
        for (int from = 0; from < STATES; from++) begin
            for (int to = 0; to < STATES; to++) begin
                if (to != from) begin
                    apply(from);
                    check("function");
                    apply(to);
                    check("function");
                end
            end
        end

        // Summary
        $display("reset_checks = %0d", reset_checks);
        $display("function_checks = %0d", function_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of bench");
        $finish(0);
    end

endmodule
