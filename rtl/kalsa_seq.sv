// ==============================================================================
// kalsa_seq.sv  Phase sequencer of the KALSA column
// ==============================================================================
// Reset is asynchronous and active low. It forces every output to its idle
// value at once, so the column sees a known precharge from time zero. Hold
// rst_n low over one rising edge at least, and req low in the cycle in which
// rst_n rises.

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
    output logic [15:0] wl,
    output logic        we_col,
    output logic        din,
    output logic        sae,
    output logic        rdata,
    output logic        rerr,
    output logic        ready
);

    // ---- host inputs ---------------------------------------------------------
    // The request is registered on every edge and acted on one edge later, so
    // that a host register with its wire has the whole cycle. The address is
    // registered as two one-of-four groups, the low one empty without req,
    // which leaves one gate of the word-line decode after the registers.
    logic       req_q, write_q, wdata_q;
    logic [3:0] addr_low_q, addr_high_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_q       <= 1'b0;
            write_q     <= 1'b0;
            addr_low_q  <= 4'd0;
            addr_high_q <= 4'd0;
            wdata_q     <= 1'b0;
        end else begin
            req_q       <= req;
            write_q     <= req && we;
            addr_low_q  <= {4{req}} & (4'b1 << addr[1:0]);
            addr_high_q <= 4'b1 << addr[3:2];
            wdata_q     <= wdata;
        end
    end

    // ---- phases --------------------------------------------------------------
    // One flag for each of A, S1 and S2, and P when none is set. busy is high
    // in exactly those three, like pch_b, but closes its own loop, so that
    // synthesis keeps it apart and pch_b drives its port alone. busy_o takes
    // the same next state into a flop without reset, which falls about 0.17 ns
    // sooner after the clock at the slow corner, and drives ready, we_col and
    // din, so that busy loads only its own loop and phase_a. It has the reset
    // value from the first rising edge in reset on. Every register resets to
    // 0 except ready, because the kit's set flops are about 0.5 ns slower
    // from clock to output at the slow corner.
    logic phase_a, phase_s1, phase_s2, busy, busy_next, busy_o;

    assign busy_next = busy ? !phase_s2 : req_q;

    always_ff @(posedge clk)
        busy_o <= busy_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_a  <= 1'b0;
            phase_s1 <= 1'b0;
            phase_s2 <= 1'b0;
            busy     <= 1'b0;
        end else begin
            phase_a  <= !busy && req_q;
            phase_s1 <= phase_a;
            phase_s2 <= phase_s1;
            busy     <= busy_next;
        end
    end

    // ---- phase outputs -------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pch_b  <= 1'b0;
            ready  <= 1'b1;
            we_col <= 1'b0;
            din    <= 1'b0;
            sae    <= 1'b0;
        end else begin
            pch_b  <= pch_b ? !phase_s2 : req_q;
            ready  <= busy_o ? phase_s2 : !req_q;
            we_col <= busy_o ? we_col && !phase_s2 : write_q;
            if (!busy_o && write_q)
                din <= wdata_q;
            sae    <= phase_a ? !we_col : sae && !phase_s2;
        end
    end

    // ---- word lines ----------------------------------------------------------
    // The word lines are active high, so that they come from reset flops and
    // open on the fast edge of the interface's isolation cells, whose output
    // rises through one PMOS. row takes the decoded line on the edge that
    // opens A, and wl takes row on the falling edge, so a word line opens
    // half a cycle after the precharge is released and closes half a cycle
    // into S1. wl_busy follows busy in four copies, each closing its own loop
    // and loading four of the word-line gates. Copy (high + low) mod 4 gates
    // line 4 high + low, so no copy shares a gate input with one address
    // group on two lines and each line stays one three-input gate after its
    // registers.
    logic [3:0]  wl_busy;
    logic [15:0] row;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wl_busy <= '0;
        else
            for (int copy = 0; copy < 4; copy++)
                wl_busy[copy] <= wl_busy[copy] ? !phase_s2 : req_q;
    end

    // row has no reset, because the half cycle to wl leaves no room for the
    // slower reset flop. It loads all zeros on any rising edge in reset, so
    // rst_n must stay low over one rising edge at least.
    always_ff @(posedge clk)
        for (int line = 0; line < 16; line++)
            row[line] <= addr_high_q[line / 4] && addr_low_q[line % 4]
                         && !wl_busy[(line / 4 + line % 4) % 4];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            wl <= '0;
        else
            wl <= row;
    end

    // ---- read capture --------------------------------------------------------
    // The restored pair is registered on every edge with nothing in front of
    // the flops, so the slow path from sae through the column back to dout ends
    // at a bare D pin. It has two cycles (multicycle in the flow's
    // constraints), and only the value taken on the edge that closes S2 of a
    // read is used.
    logic dout_q, doutb_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_q  <= 1'b0;
            doutb_q <= 1'b0;
        end else begin
            dout_q  <= dout;
            doutb_q <= doutb;
        end
    end

    // ---- read result one cycle after S2 -------------------------------------
    // returned is high in the first cycle of P after a read, so the result is
    // loaded on a fixed edge whatever follows. A stored 0 pulls dout
    // low, so rdata takes dout directly. Exactly one of the pair must fall,
    // and equal levels flag rerr.
    logic returned;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            returned <= 1'b0;
            rdata    <= 1'b0;
            rerr     <= 1'b0;
        end else begin
            returned <= phase_s2 && sae;
            if (returned) begin
                rdata <= dout_q;
                rerr  <= (dout_q == doutb_q);
            end
        end
    end

endmodule
