// ==============================================================================
// kalsa_seq.sv  Phase sequencer of the KALSA column
// ==============================================================================
// Reset is asynchronous and active low. It forces every output to its idle
// value at once, so the column sees a known precharge from time zero. rst_n
// must be released away from a rising edge of clk.

`timescale 1ns/1ps

module kalsa_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic        wdata,
    input  logic        dout,
    input  logic        doutb,
    output logic        pch_b,
    output logic [15:0] wl_b,
    output logic        we_col,
    output logic        din,
    output logic        sae,
    output logic        rdata,
    output logic        rerr,
    output logic        ready
);

    // ---- phase state ---------------------------------------------------------
    typedef enum logic [1:0] {
        PHASE_P  = 2'b00,
        PHASE_A  = 2'b01,
        PHASE_S1 = 2'b10,
        PHASE_S2 = 2'b11
    } phase_t;

    phase_t phase;

    logic start;
    assign start = (phase == PHASE_P) && req;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= PHASE_P;
        end else begin
            case (phase)
                PHASE_P:  if (req) phase <= PHASE_A;
                PHASE_A:  phase <= PHASE_S1;
                PHASE_S1: phase <= PHASE_S2;
                default:  phase <= PHASE_P;
            endcase
        end
    end

    // ---- phase outputs -------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready  <= 1'b1;
            pch_b  <= 1'b0;
            we_col <= 1'b0;
            sae    <= 1'b0;
        end else begin
            case (phase)
                PHASE_P: begin
                    ready  <= !req;
                    pch_b  <= req;
                    we_col <= req && we;
                    sae    <= 1'b0;
                end
                PHASE_A: begin
                    ready  <= 1'b0;
                    pch_b  <= 1'b1;
                    sae    <= !we_col;
                end
                PHASE_S1: ;
                default: begin
                    ready  <= 1'b1;
                    pch_b  <= 1'b0;
                    we_col <= 1'b0;
                    sae    <= 1'b0;
                end
            endcase
        end
    end

    // ---- word-line decode ----------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wl_b <= '1;
        else if (start)
            wl_b <= ~(16'b1 << addr);
        else
            wl_b <= '1;
    end

    // ---- write data ----------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            din <= 1'b0;
        else if (start && we)
            din <= wdata;
    end

    // ---- read capture at the end of S2 ---------------------------------------
    // A stored 0 pulls dout low, so rdata takes dout directly. Exactly one of
    // the pair must fall, and equal levels flag rerr. The path from sae through
    // the column back to dout has two cycles (multicycle in the flow's SDC).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 1'b0;
            rerr  <= 1'b0;
        end else if (phase == PHASE_S2 && sae) begin
            rdata <= dout;
            rerr  <= (dout == doutb);
        end
    end

endmodule
