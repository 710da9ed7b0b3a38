// ==============================================================================
// kalsa_seq.sv  Phase sequencer of the KALSA column
// ==============================================================================
// Reset is asynchronous and active low. It forces every output to its idle
// value at once, so the column sees a known precharge from time zero. Hold req
// low in the cycle in which rst_n rises.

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

    // ---- host inputs ---------------------------------------------------------
    // The request is registered bare on every edge and acted on one edge later,
    // so that a host register with its wire has the whole cycle.
    logic       req_q, we_q, wdata_q;
    logic [3:0] addr_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_q   <= 1'b0;
            we_q    <= 1'b0;
            addr_q  <= 4'd0;
            wdata_q <= 1'b0;
        end else begin
            req_q   <= req;
            we_q    <= we;
            addr_q  <= addr;
            wdata_q <= wdata;
        end
    end

    // ---- request decode ------------------------------------------------------
    // The request is decoded from the registered inputs alone in a module of
    // its own, so that synthesis brings the state into the last gate.
    logic [15:0] selected;
    logic        write;

    kalsa_seq_decode decode (
        .req(req_q), .we(we_q), .addr(addr_q), .selected(selected), .write(write)
    );

    // ---- phases --------------------------------------------------------------
    // One flag for each of A, S1 and S2, and P when none is set. pch_b is high
    // in exactly those three, so it serves as the busy flag. Every register
    // resets to 0 except ready and wl_b, because the kit's set flops are about
    // 0.5 ns slower from clock to output at the slow corner.
    logic phase_a, phase_s1, phase_s2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_a  <= 1'b0;
            phase_s1 <= 1'b0;
            phase_s2 <= 1'b0;
        end else begin
            phase_a  <= !pch_b && req_q;
            phase_s1 <= phase_a;
            phase_s2 <= phase_s1;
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
            ready  <= pch_b ? phase_s2 : !req_q;
            we_col <= pch_b ? we_col && !phase_s2 : write;
            if (!pch_b && write)
                din <= wdata_q;
            sae    <= phase_a ? !we_col : sae && !phase_s2;
        end
    end

    // ---- word lines ----------------------------------------------------------
    // wl_busy follows pch_b but closes its own loop, so synthesis keeps it as a
    // separate register and the sixteen word-line gates do not load pch_b.
    // The decoded line is registered on the rising edge that opens A and
    // passed to wl_b on the falling edge, so a word line opens half a cycle
    // after the precharge is released and closes half a cycle into S1.
    logic        wl_busy;
    logic [15:0] row;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wl_busy <= 1'b0;
            row     <= '0;
        end else begin
            wl_busy <= wl_busy ? !phase_s2 : req_q;
            row     <= selected & ~{16{wl_busy}};
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            wl_b <= '1;
        else
            wl_b <= ~row;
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

// ---- request decode ----------------------------------------------------------
(* keep_hierarchy *)
module kalsa_seq_decode (
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    output logic [15:0] selected,
    output logic        write
);

    assign selected = {16{req}} & (16'b1 << addr);
    assign write    = req && we;

endmodule
