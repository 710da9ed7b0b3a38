// ==============================================================================
// kalsa_seq_ref.sv  Cycle model of the column sequencer
// ==============================================================================
// Behavioural only. It counts the cycles of an operation instead of holding a
// phase state, and computes every output afresh on each edge.

`timescale 1ns/1ps

module kalsa_seq_ref (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic        wdata,
    input  logic        dout,
    input  logic        doutb,
    output logic        pch_b,
    output logic [15:0] wl,
    output logic        we_col,
    output logic        din,
    output logic        sae,
    output logic        rdata,
    output logic        rerr,
    output logic        ready
);

    // ---- operation in flight -------------------------------------------------
    // step is 0 when idle, 1 in A, 2 in S1 and 3 in S2. The pair read at the
    // end of S2 waits in returned_dout and returned_doutb until the end of the
    // following P, while reporting is set. A request acts one edge after it
    // is sampled into the held fields, and wl takes word_lines on the
    // falling edge.
    int   step;
    logic writing;
    logic [3:0] target;
    logic reporting;
    logic returned_dout, returned_doutb;
    logic held_req, held_we, held_wdata;
    logic [3:0] held_addr;
    logic [15:0] word_lines;

    task automatic idle_outputs();
        pch_b      = 1'b0;
        word_lines = 16'h0000;
        we_col     = 1'b0;
        sae        = 1'b0;
        ready      = 1'b1;
    endtask

    always @(negedge rst_n) begin
        step       = 0;
        writing    = 1'b0;
        target     = 4'd0;
        reporting  = 1'b0;
        din        = 1'b0;
        rdata      = 1'b0;
        rerr       = 1'b0;
        held_req   = 1'b0;
        held_we    = 1'b0;
        held_addr  = 4'd0;
        held_wdata = 1'b0;
        wl         = 16'h0000;
        idle_outputs();
    end

    always @(negedge clk)
        if (rst_n)
            wl = word_lines;

    always @(posedge clk) begin
        if (rst_n) begin
            if (reporting) begin
                rdata = returned_dout;
                rerr  = ~(returned_dout ^ returned_doutb);
            end
            reporting = step == 3 && !writing;
            if (reporting) begin
                returned_dout  = dout;
                returned_doutb = doutb;
            end

            if (step == 0 && held_req) begin
                step    = 1;
                writing = held_we;
                target  = held_addr;
                if (held_we)
                    din = held_wdata;
            end else if (step == 1 || step == 2) begin
                step = step + 1;
            end else begin
                step = 0;
            end

            held_req   = req;
            held_we    = we;
            held_addr  = addr;
            held_wdata = wdata;

            case (step)
                1: begin
                    pch_b      = 1'b1;
                    word_lines = 16'h0000;
                    we_col     = writing;
                    sae        = 1'b0;
                    ready      = 1'b0;
                    word_lines[target] = 1'b1;
                end
                2, 3: begin
                    pch_b      = 1'b1;
                    word_lines = 16'h0000;
                    we_col     = writing;
                    sae        = !writing;
                    ready      = 1'b0;
                end
                default: idle_outputs();
            endcase
        end
    end

endmodule
