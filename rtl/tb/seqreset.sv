`timescale 1ns/1ps

module seqreset;

    localparam real HALF_PERIOD = 62.5;
    localparam int  NCASE       = 6;
    localparam int  NOUT        = 6;

    // what clk and pd do before the clock starts
    function automatic string case_name(input int i);
        case (i)
            0: return "clk unknown";
            1: return "clk floating";
            2: return "clk held low";
            3: return "clk held high";
            4: return "clk running";
            default: return "clk running, pd unknown for 50 ns";
        endcase
    endfunction

    function automatic string out_name(input int k);
        case (k)
            0: return "en_bias";
            1: return "boost";
            2: return "en_loop";
            3: return "rel_clamp";
            4: return "park";
            default: return "rdy";
        endcase
    endfunction

    // a plain test, because $isunknown misreads a bit-select by a variable index in Icarus 13
    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    logic             clock;
    logic             clocks_on;
    logic [NCASE-1:0] idle_clk;
    logic [NCASE-1:0] pd;
    wire  [NCASE-1:0] clk;
    wire  [NOUT-1:0]  outs [NCASE];
    bit               watching;
    int               unknown_outputs;
    bit   [NOUT-1:0]  seen_unknown [NCASE];

    initial begin
        clock = 1'b0;
        forever #(HALF_PERIOD) clock = ~clock;
    end

    assign idle_clk = {1'b0, 1'b0, 1'b1, 1'b0, 1'bz, 1'bx};

    for (genvar i = 0; i < NCASE; i++) begin : cases
        assign clk[i] = (clocks_on || i >= 4) ? clock : idle_clk[i];

        sequencer dut (
            .clk       (clk[i]),
            .pd        (pd[i]),
            .en_bias   (outs[i][0]),
            .boost     (outs[i][1]),
            .en_loop   (outs[i][2]),
            .rel_clamp (outs[i][3]),
            .park      (outs[i][4]),
            .rdy       (outs[i][5])
        );

        // any unknown while the sequence runs, once for each output
        always @(outs[i])
            if (watching)
                for (int k = 0; k < NOUT; k++)
                    if (unknown(outs[i][k]) && !seen_unknown[i][k]) begin
                        seen_unknown[i][k] = 1'b1;
                        report(i, k, "during the sequence");
                    end
    end

    task automatic report(input int i, input int k, input string when);
        unknown_outputs++;
        $display("unknown at %0.4f us: %s is %b %s (%s)",
                 $realtime / 1000.0, out_name(k), outs[i][k], when, case_name(i));
    endtask

    task automatic check_all(input string when);
        for (int i = 0; i < NCASE; i++)
            for (int k = 0; k < NOUT; k++)
                if (unknown(outs[i][k]))
                    report(i, k, when);
    endtask

    initial begin : run_test
        unknown_outputs = 0;
        watching        = 1'b0;
        clocks_on       = 1'b0;
        for (int i = 0; i < NCASE; i++)
            seen_unknown[i] = '0;

        // pd here, not in the declaration: the change from x is the edge that resets the flops
        pd = {1'bx, {(NCASE - 1){1'b1}}};
        #50 pd[NCASE-1] = 1'b1;

        #950;
        check_all("after reset");

        #500 clocks_on = 1'b1;
        #500;
        check_all("in power-down with clk running");

        #10 watching = 1'b1;
        pd = '0;
        #3000;
        check_all("at the end of the sequence");
        for (int i = 0; i < NCASE; i++)
            if (outs[i][5] !== 1'b1)
                $display("note: rdy not high at the end of the sequence (%s)", case_name(i));

        pd = '1;
        #1000;
        check_all("after power-down at the end");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
