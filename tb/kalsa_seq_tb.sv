// ==============================================================================
// kalsa_seq_tb.sv  Self-checking testbench of the column sequencer
// ==============================================================================

`timescale 1ns/1ps

module kalsa_seq_tb;

    // ---- run length and seeds ------------------------------------------------
    localparam int CYCLES       = 4000;
    localparam int SHOWN_ERRORS = 20;

    integer stimulus_seed = 32'd1204;
    integer column_seed   = 32'd1603;

    // ---- clock, 500 MHz --------------------------------------------------------
    logic clk = 1'b0;
    always #1 clk = ~clk;

    // ---- stimulus ----------------------------------------------------------------
    logic       rst_n;
    logic       req;
    logic       we;
    logic [3:0] addr;
    logic       wdata;
    logic       dout;
    logic       doutb;

    // ---- sequencer and reference model -----------------------------------------
    logic        dut_pch_b, dut_we_col, dut_din, dut_sae, dut_rdata, dut_rerr, dut_ready;
    logic [15:0] dut_wl;
    logic        ref_pch_b, ref_we_col, ref_din, ref_sae, ref_rdata, ref_rerr, ref_ready;
    logic [15:0] ref_wl;

    kalsa_seq dut (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .wdata(wdata),
        .dout(dout), .doutb(doutb),
        .pch_b(dut_pch_b), .wl(dut_wl), .we_col(dut_we_col), .din(dut_din),
        .sae(dut_sae), .rdata(dut_rdata), .rerr(dut_rerr), .ready(dut_ready)
    );

    kalsa_seq_ref reference (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .wdata(wdata),
        .dout(dout), .doutb(doutb),
        .pch_b(ref_pch_b), .wl(ref_wl), .we_col(ref_we_col), .din(ref_din),
        .sae(ref_sae), .rdata(ref_rdata), .rerr(ref_rerr), .ready(ref_ready)
    );

    // ---- counters -------------------------------------------------------------
    int mismatches      = 0;
    int protocol_errors = 0;
    int data_errors     = 0;
    int unknown_outputs = 0;
    int checked_cycles  = 0;
    int reads           = 0;
    int writes          = 0;
    int flagged_reads   = 0;
    int resets          = 0;

    function automatic int shown();
        return mismatches + protocol_errors + data_errors;
    endfunction

    function automatic int stimulus_below(input int limit);
        return ($random(stimulus_seed) & 32'h7fffffff) % limit;
    endfunction

    function automatic int column_below(input int limit);
        return ($random(column_seed) & 32'h7fffffff) % limit;
    endfunction

    // ==========================================================================
    // Behavioural column
    // ==========================================================================
    // Sixteen cells written while their word line is low with we_col high. A
    // read answers a random 1.0 to 3.4 ns after sae rises, so that some answers
    // land in S2, and one read in eight lets both outputs fall or neither.
    logic      cells [16];
    int        open_row = 0;
    int        read_fault = 0;
    realtime   answer_ns;

    initial begin
        dout  = 1'b1;
        doutb = 1'b1;
        for (int row = 0; row < 16; row++)
            cells[row] = 1'b0;
    end

    function automatic int open_lines(input logic [15:0] lines);
        int count = 0;
        for (int row = 0; row < 16; row++)
            if (lines[row] === 1'b1)
                count++;
        return count;
    endfunction

    always @(dut_wl) begin
        for (int row = 0; row < 16; row++)
            if (dut_wl[row] === 1'b1)
                open_row = row;
    end

    always @(posedge dut_sae) begin
        int pick;
        pick = column_below(16);
        read_fault = (pick == 0) ? 1 : (pick == 1) ? 2 : 0;
        answer_ns  = 1.0 + column_below(2401) / 1000.0;
        fork
            begin
                #(answer_ns);
                if (dut_pch_b === 1'b1) begin
                    case (read_fault)
                        1: begin dout = 1'b0; doutb = 1'b0; end
                        2: ;
                        default: if (cells[open_row]) doutb = 1'b0; else dout = 1'b0;
                    endcase
                end
            end
        join_none
    end

    always @(negedge dut_pch_b) begin
        #0.3;
        dout  = 1'b1;
        doutb = 1'b1;
    end

    // ---- column rules and the write itself --------------------------------------
    // The rules are checked half a cycle apart, after each rising and each
    // falling edge. A word line opens on a falling edge half a cycle after
    // the precharge is released and closes half a cycle after sae rises, so
    // sae and an open word line meet only in the first half of S1.
    logic pch_b_before = 1'b0;

    task automatic column_step(input logic after_fall);
        int   lines;
        logic released;
        lines    = open_lines(dut_wl);
        released = !after_fall && dut_pch_b === 1'b1 && !pch_b_before;
        if (lines > 1)
            protocol_error("more than one word line open");
        if (lines > 0 && dut_pch_b !== 1'b1)
            protocol_error("word line open during precharge");
        if (lines > 0 && released)
            protocol_error("word line open on the edge that releases the precharge");
        if (dut_sae === 1'b1 && dut_pch_b !== 1'b1)
            protocol_error("sense enable in precharge");
        if (dut_sae === 1'b1 && lines > 0 && after_fall)
            protocol_error("sense enable with a word line open after the falling edge");
        if (dut_sae === 1'b1 && dut_we_col === 1'b1)
            protocol_error("sense enable during a write");
        if (lines == 1 && dut_we_col === 1'b1)
            cells[open_row] = dut_din;
        pch_b_before = dut_pch_b === 1'b1;
    endtask

    task automatic protocol_error(input string what);
        if (shown() < SHOWN_ERRORS)
            $display("%0t ns: column rule broken, %s", $realtime, what);
        protocol_errors++;
    endtask

    // ==========================================================================
    // Comparison against the reference model
    // ==========================================================================
    task automatic compare_outputs();
        logic [22:0] got, want;
        got  = {dut_pch_b, dut_wl, dut_we_col, dut_din, dut_sae, dut_rdata, dut_rerr, dut_ready};
        want = {ref_pch_b, ref_wl, ref_we_col, ref_din, ref_sae, ref_rdata, ref_rerr, ref_ready};
        for (int bit_index = 0; bit_index < 23; bit_index++)
            if (got[bit_index] !== 1'b0 && got[bit_index] !== 1'b1)
                unknown_outputs++;
        if (got !== want) begin
            if (shown() < SHOWN_ERRORS)
                $display("%0t ns: outputs %b, reference %b (pch_b wl we_col din sae rdata rerr ready)",
                         $realtime, got, want);
            mismatches++;
        end
    endtask

    // ==========================================================================
    // Scoreboard of accepted operations
    // ==========================================================================
    logic expected [16];
    logic known    [16];

    // The sequencer acts on the fields sampled one edge earlier, which wait
    // here until the next edge.
    logic       sampled_req   = 1'b0;
    logic       sampled_we    = 1'b0;
    logic [3:0] sampled_addr  = 4'd0;
    logic       sampled_wdata = 1'b0;
    logic       taken_req, taken_we, taken_wdata;
    logic [3:0] taken_addr;
    logic       was_ready;
    logic       op_write;
    logic [3:0] op_addr;
    int         op_age = -1;

    // A read's result is due one cycle after the edge that ends it, when
    // rdata and rerr take the pair registered at that edge.
    logic       report_due = 1'b0;
    logic [3:0] report_addr;
    int         report_fault;
    logic       report_known;
    logic       report_expected;

    task automatic cancel_operation();
        if (op_age >= 0 && op_write)
            known[op_addr] = 1'b0;
        op_age     = -1;
        report_due = 1'b0;
    endtask

    task automatic check_report();
        if (report_fault != 0) begin
            flagged_reads++;
            if (dut_rerr !== 1'b1)
                data_error("read with both or neither output fallen not flagged");
        end else if (dut_rerr !== 1'b0) begin
            data_error("good read flagged");
        end else if (report_known && dut_rdata !== report_expected) begin
            data_error($sformatf("cell %0d read %b, written %b",
                                 report_addr, dut_rdata, report_expected));
        end
    endtask

    task automatic follow_operation();
        if (report_due)
            check_report();
        report_due = 1'b0;

        if (op_age >= 0)
            op_age++;

        if (op_age < 0 && was_ready === 1'b1 && taken_req === 1'b1) begin
            op_age   = 0;
            op_write = taken_we;
            op_addr  = taken_addr;
            if (taken_we) begin
                expected[taken_addr] = taken_wdata;
                known[taken_addr]    = 1'b1;
                writes++;
            end else begin
                reads++;
            end
        end

        if (op_age == 3) begin
            if (!op_write) begin
                report_due      = 1'b1;
                report_addr     = op_addr;
                report_fault    = read_fault;
                report_known    = known[op_addr];
                report_expected = expected[op_addr];
            end
            op_age = -1;
        end
    endtask

    task automatic data_error(input string what);
        if (shown() < SHOWN_ERRORS)
            $display("%0t ns: %s", $realtime, what);
        data_errors++;
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    // Modes: 0 idle gaps, 1 back-to-back, 2 requests and fields changing every
    // cycle, 3 mostly writes to few cells then mostly reads.
    int mode;
    int mode_left = 0;

    task automatic drive_inputs();
        int chance;
        if (mode_left == 0) begin
            mode      = stimulus_below(4);
            mode_left = 20 + stimulus_below(180);
        end
        mode_left--;

        case (mode)
            0: chance = 25;
            1: chance = 100;
            2: chance = 50;
            default: chance = 70;
        endcase

        // A request not taken stays as it was, except in mode 2. The one just
        // sampled is taken on the next edge only if the sequencer is now in P.
        if (!(req && dut_ready !== 1'b1 && mode != 2)) begin
            req   = stimulus_below(100) < chance;
            wdata = stimulus_below(2);
            if (mode == 3) begin
                addr = stimulus_below(4);
                we   = (checked_cycles % 400) < 200 ? stimulus_below(4) != 0 : stimulus_below(4) == 0;
            end else begin
                addr = stimulus_below(16);
                we   = stimulus_below(2);
            end
        end
    endtask

    task automatic reset_pulse();
        int cycles;
        cycles = 1 + stimulus_below(3);
        #0.3;
        rst_n = 1'b0;
        resets++;
        cancel_operation();
        sampled_req = 1'b0;
        #0.1;
        compare_outputs();
        repeat (cycles) @(posedge clk);
        #0.7;
        rst_n = 1'b1;
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================
    initial begin
        for (int row = 0; row < 16; row++) begin
            expected[row] = 1'b0;
            known[row]    = 1'b0;
        end

        req   = 1'b0;
        we    = 1'b0;
        addr  = 4'd0;
        wdata = 1'b0;
        #0.05;
        rst_n = 1'b0;
        resets++;
        #0.1;
        compare_outputs();
        repeat (2) @(posedge clk);
        #0.7;
        rst_n = 1'b1;

        repeat (CYCLES) begin
            was_ready     = dut_ready;
            taken_req     = sampled_req;
            taken_we      = sampled_we;
            taken_addr    = sampled_addr;
            taken_wdata   = sampled_wdata;
            sampled_req   = req;
            sampled_we    = we;
            sampled_addr  = addr;
            sampled_wdata = wdata;

            @(posedge clk);
            #0.5;
            compare_outputs();
            column_step(1'b0);
            follow_operation();
            checked_cycles++;
            drive_inputs();

            #1.0;
            compare_outputs();
            column_step(1'b1);
            if (stimulus_below(250) == 0)
                reset_pulse();
        end

        $display("mismatches = %0d", mismatches);
        $display("protocol_errors = %0d", protocol_errors);
        $display("data_errors = %0d", data_errors);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("flagged_reads = %0d", flagged_reads);
        $display("resets = %0d", resets);
        $display("errors = %0d", mismatches + protocol_errors + data_errors);
        $display("checked_cycles = %0d", checked_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
