// -----------------------------------------------------------------------------
// kq_ctrl.sv -- enable, trim code and ready flag of kaza-quad
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kq_ctrl #(
    parameter int          READY_CYCLES = 4096,
    parameter logic [5:0]  RESET_CODE   = 6'd25
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wr,
    input  logic        en_d,
    input  logic [5:0]  code_d,
    output logic        en,
    output logic [5:0]  code,
    output logic        ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES);

    logic [1:0]             reset_sync;
    logic                   reset_n;
    logic [COUNT_BITS-1:0]  count;
    logic                   enabling;
    logic                   disabling;
    logic                   recode;
    logic                   restart;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Write decode
    // -------------------------------------------------------------------------

    assign enabling  = wr &&  en_d && !en;
    assign disabling = wr && !en_d &&  en;
    assign recode    = wr &&  en_d &&  en && (code_d != code);
    assign restart   = enabling || recode;

    // -------------------------------------------------------------------------
    // Control register
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en   <= 1'b0;
            code <= RESET_CODE;
        end else if (wr) begin
            en   <= en_d;
            code <= code_d;
        end

    // -------------------------------------------------------------------------
    // Settling count
    // -------------------------------------------------------------------------
    // The count starts at the write, so ready rises on the READY_CYCLES-th
    // clock edge after the edge that samples it.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (restart || disabling) begin
            count <= '0;
            ready <= 1'b0;
        end else if (en && !ready) begin
            if (count == COUNT_BITS'(READY_CYCLES - 1)) ready <= 1'b1;
            else                                        count <= count + 1'b1;
        end

endmodule
