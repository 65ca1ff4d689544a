// -----------------------------------------------------------------------------
// kq_ctrl_tb.sv -- self-checking testbench of kq_ctrl
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Macro model
// -----------------------------------------------------------------------------
// settled rises SETTLE_NS after the last enable or code change while enabled,
// the worst settling to 1 % seen on the transistors.

module kq_macro_model #(
    parameter realtime SETTLE_NS = 78000.0
) (
    input  logic        en,
    input  logic [5:0]  code,
    output logic        settled
);

    int unsigned change = 0;

    initial settled = 1'b0;

    task automatic settle_after(input int unsigned mine);
        #(SETTLE_NS);
        if (change == mine) settled = 1'b1;
    endtask

    always @(en or code) begin
        change++;
        settled = 1'b0;
        if (en === 1'b1)
            fork
                settle_after(change);
            join_none
    end

endmodule

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------

module kq_ctrl_tb;

    localparam int      READY_CYCLES = 4096;
    localparam int      RESET_CODE   = 25;
    localparam realtime PERIOD_NS    = 1000.0 / 48.0;
    localparam int      LATE_CYCLES  = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        wr = 1'b0;
    logic        en_d = 1'b0;
    logic [5:0]  code_d = '0;
    logic        en;
    logic [5:0]  code;
    logic        ready;
    logic        settled;

    int          checks = 0;
    int          failures = 0;
    bit          in_reset = 1'b1;
    int          edges;

    kq_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .wr     (wr),
        .en_d   (en_d),
        .code_d (code_d),
        .en     (en),
        .code   (code),
        .ready  (ready)
    );

    kq_macro_model macro (
        .en      (en),
        .code    (code),
        .settled (settled)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s (en %b code %0d ready %b)", $time, what, en, code, ready);
        end
    endtask

    task automatic expect_outputs(input bit en_want, input int code_want, input bit ready_want, input string what);
        check(en === en_want && code === 6'(code_want) && ready === ready_want, what);
    endtask

    // ready must never run ahead of the macro, nor stand while disabled
    always @(posedge clk) begin
        #1;
        if (!in_reset) begin
            if (ready === 1'b1 && settled !== 1'b1) begin
                failures++;
                $display("FAIL at %t: ready before the macro settled", $time);
            end
            if (ready === 1'b1 && en !== 1'b1) begin
                failures++;
                $display("FAIL at %t: ready while disabled", $time);
            end
            if ((^{en, code, ready}) === 1'bx) begin
                failures++;
                $display("FAIL at %t: unknown output", $time);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Bus tasks
    // -------------------------------------------------------------------------
    // Inputs change on the falling edge. Each task returns 1 ns after a
    // rising edge, once the outputs have settled.

    task automatic write(input bit en_value, input int code_value);
        @(negedge clk);
        wr     = 1'b1;
        en_d   = en_value;
        code_d = 6'(code_value);
        @(posedge clk);
        #1;
        wr = 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // ready must be low for cycles 1 to expected-1 after the calling point
    // and high at cycle expected
    task automatic expect_ready_after(input int expected, input string what);
        int cycle;
        cycle = 0;
        while (ready !== 1'b1 && cycle < expected + LATE_CYCLES) begin
            @(posedge clk);
            #1;
            cycle++;
        end
        check(cycle == expected, $sformatf("%s: ready after %0d cycles, %0d expected", what, cycle, expected));
    endtask

    task automatic expect_ready_low(input int count, input string what);
        bit seen;
        seen = 1'b0;
        repeat (count) begin
            @(posedge clk);
            #1;
            if (ready !== 1'b0) seen = 1'b1;
        end
        check(!seen, {what, ": ready rose"});
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // reset values
        cycles(4);
        expect_outputs(1'b0, RESET_CODE, 1'b0, "outputs during reset");
        @(negedge clk);
        rst_n = 1'b1;
        cycles(3);
        in_reset = 1'b0;
        expect_outputs(1'b0, RESET_CODE, 1'b0, "outputs after reset release");

        // inputs without the strobe
        @(negedge clk);
        en_d   = 1'b1;
        code_d = 6'd40;
        cycles(5);
        expect_outputs(1'b0, RESET_CODE, 1'b0, "inputs without the write strobe");
        @(negedge clk);
        en_d   = 1'b0;
        code_d = 6'd0;

        // code written while disabled
        write(1'b0, 33);
        expect_outputs(1'b0, 33, 1'b0, "code written while disabled");
        expect_ready_low(READY_CYCLES + LATE_CYCLES, "disabled with a new code");

        // enable
        write(1'b1, 33);
        expect_outputs(1'b1, 33, 1'b0, "first edge after the enable");
        expect_ready_after(READY_CYCLES, "enable");

        // a write that changes nothing
        write(1'b1, 33);
        expect_outputs(1'b1, 33, 1'b1, "repeated write while ready");
        cycles(10);
        expect_outputs(1'b1, 33, 1'b1, "ten cycles after the repeated write");

        // code written while enabled
        write(1'b1, 34);
        expect_outputs(1'b1, 34, 1'b0, "first edge after a new code");
        expect_ready_after(READY_CYCLES, "new code while enabled");

        // new code in the middle of a count
        write(1'b1, 35);
        cycles(1000);
        write(1'b1, 36);
        expect_outputs(1'b1, 36, 1'b0, "second code in the middle of a count");
        cycles(2000);
        write(1'b1, 36);
        expect_ready_after(READY_CYCLES - 2001, "repeated write in the middle of a count");

        // disable
        write(1'b0, 36);
        expect_outputs(1'b0, 36, 1'b0, "first edge after the disable");
        expect_ready_low(READY_CYCLES + LATE_CYCLES, "disabled");

        // re-enable
        write(1'b1, 36);
        expect_outputs(1'b1, 36, 1'b0, "first edge after the second enable");
        expect_ready_after(READY_CYCLES, "second enable");

        // disable in the middle of a count, then enable at once
        write(1'b0, 36);
        write(1'b1, 12);
        cycles(100);
        write(1'b0, 12);
        expect_outputs(1'b0, 12, 1'b0, "disable in the middle of a count");
        write(1'b1, 12);
        expect_ready_after(READY_CYCLES, "enable straight after a disable");

        // back-to-back writes with the strobe held
        @(negedge clk);
        wr     = 1'b1;
        en_d   = 1'b1;
        code_d = 6'd50;
        @(posedge clk);
        #1;
        @(negedge clk);
        code_d = 6'd51;
        @(posedge clk);
        #1;
        wr = 1'b0;
        expect_outputs(1'b1, 51, 1'b0, "strobe held for two writes");
        expect_ready_after(READY_CYCLES, "strobe held for two writes");

        // reset in the middle of a count, asserted between clock edges
        write(1'b0, 51);
        write(1'b1, 20);
        cycles(2000);
        #(PERIOD_NS / 4);
        in_reset = 1'b1;
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b0, RESET_CODE, 1'b0, "reset asserted in the middle of a count");

        // A write held through the release is taken at the third edge, once
        // both synchroniser stages have filled.
        @(negedge clk);
        wr     = 1'b1;
        en_d   = 1'b1;
        code_d = 6'd7;
        cycles(3);
        expect_outputs(1'b0, RESET_CODE, 1'b0, "write held during reset");
        @(negedge clk);
        rst_n = 1'b1;
        edges = 0;
        while (en !== 1'b1 && edges < LATE_CYCLES) begin
            @(posedge clk);
            #1;
            edges++;
        end
        wr = 1'b0;
        in_reset = 1'b0;
        check(edges == 3, $sformatf("write held through the release taken at edge %0d, 3 expected", edges));
        expect_outputs(1'b1, 7, 1'b0, "write held through the release");
        expect_ready_after(READY_CYCLES, "enable at the reset release");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
