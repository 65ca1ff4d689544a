// -----------------------------------------------------------------------------
// kq_ctrl_reset_tb.sv -- kq_ctrl outputs after reset from unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kq_ctrl_reset_tb;

    localparam realtime PERIOD_NS = 1000.0 / 48.0;
    localparam int      TRIALS    = 50;

    logic        clk;
    logic        rst_n;
    logic        wr;
    logic        en_d;
    logic [5:0]  code_d;
    logic        en;
    logic [5:0]  code;
    logic        ready;

    bit          unknown_en;
    bit          unknown_code;
    bit          unknown_ready;
    int          samples = 0;
    int          seed = 20261225;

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

    task automatic sample_outputs();
        samples++;
        if ((^en)    === 1'bx) unknown_en    = 1'b1;
        if ((^code)  === 1'bx) unknown_code  = 1'b1;
        if ((^ready) === 1'bx) unknown_ready = 1'b1;
    endtask

    task automatic random_inputs();
        wr     = $random(seed);
        en_d   = $random(seed);
        code_d = $random(seed);
    endtask

    task automatic clock_cycle();
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    endtask

    initial begin

        // every input unknown, clock included
        clk    = 1'bx;
        rst_n  = 1'bx;
        wr     = 1'bx;
        en_d   = 1'bx;
        code_d = 'x;
        #10;
        rst_n = 1'b0;
        #1;
        sample_outputs();

        // unknown data inputs under a running clock
        clk = 1'b0;
        repeat (8) begin
            clock_cycle();
            sample_outputs();
        end

        // From random state, reset at a random phase, then release with the
        // strobe low and the other inputs random.
        repeat (TRIALS) begin
            rst_n = 1'b1;
            repeat (($random(seed) & 63) + 1) begin
                random_inputs();
                clock_cycle();
            end
            #(($random(seed) & 15) * 1.0);
            rst_n = 1'b0;
            #1;
            sample_outputs();
            repeat (3) begin
                random_inputs();
                clock_cycle();
                sample_outputs();
            end
            rst_n = 1'b1;
            repeat (4) begin
                random_inputs();
                wr = 1'b0;
                clock_cycle();
                sample_outputs();
            end
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_en + unknown_code + unknown_ready);
        $finish;
    end

endmodule
