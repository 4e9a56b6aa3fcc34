`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic en_bias,
    output logic boost,
    output logic en_loop,
    output logic rel_clamp,
    output logic park,
    output logic rdy
);

    // sequence, in gated-clock edges from the synchronised release
    localparam int unsigned CNT_BIAS_ON   = 0;
    localparam int unsigned CNT_BOOST_OFF = 4;
    localparam int unsigned CNT_LOOP_ON   = 8;
    localparam int unsigned CNT_CLAMP_REL = 9;
    localparam int unsigned CNT_PARK_OFF  = 11;
    localparam int unsigned CNT_RDY       = 13;
    localparam int unsigned NCODE         = CNT_RDY + 1;

    // count codes
    // Successive codes differ in one bit, so every output below is a read-once gate of the
    // count with one changing input a clock edge and cannot glitch. Written as a function
    // because Icarus has no unpacked array localparam.
    function automatic logic [3:0] code_at(input int unsigned step);
        case (step)
            0:       code_at = 4'b0000;
            1:       code_at = 4'b0001;
            2:       code_at = 4'b0011;
            3:       code_at = 4'b0010;
            4:       code_at = 4'b0110;
            5:       code_at = 4'b0111;
            6:       code_at = 4'b0101;
            7:       code_at = 4'b0100;
            8:       code_at = 4'b1100;
            9:       code_at = 4'b1101;
            10:      code_at = 4'b1001;
            11:      code_at = 4'b1011;
            12:      code_at = 4'b1010;
            default: code_at = 4'b1110;
        endcase
    endfunction

    logic       rst_n;
    logic       clk_run;
    logic       gate;
    logic       gclk;
    logic       sync1;
    logic       run;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       rel_clamp_n;

    assign rst_n = ~pd;
    assign gate  = ~(pd | rdy);

    // clock stop
    // This AND gate is the only cell on the free-running clk, so in power-down the clock
    // stops at its input and nothing behind it toggles. It takes the flops' own reset, so a
    // release while clk is high can only shorten the first pulse of clk_run.
    sg13g2_and2_1 u_clk_stop (.X(clk_run), .A(clk), .B(rst_n));

    // clock gate
    // The synchroniser runs on the gated clock: a release inside the gate latch's setup
    // window can only shorten the first pulse, and at that edge only sync1 changes, because
    // at the reset code with run = 0 the count's next state is the reset code. This holds
    // only after a power-down, because pd is the flops' only reset.
    sg13g2_lgcp_1 u_cg (
        .GCLK (gclk),
        .CLK  (clk_run),
        .GATE (gate)
    );

    // next count
    always_comb begin
        case (count)
            code_at(0):  count_next = run ? code_at(1) : code_at(0);
            code_at(1):  count_next = code_at(2);
            code_at(2):  count_next = code_at(3);
            code_at(3):  count_next = code_at(4);
            code_at(4):  count_next = code_at(5);
            code_at(5):  count_next = code_at(6);
            code_at(6):  count_next = code_at(7);
            code_at(7):  count_next = code_at(8);
            code_at(8):  count_next = code_at(9);
            code_at(9):  count_next = code_at(10);
            code_at(10): count_next = code_at(11);
            code_at(11): count_next = code_at(12);
            code_at(12): count_next = code_at(13);
            default:     count_next = code_at(13);
        endcase
    end

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            run   <= 1'b0;
            count <= code_at(0);
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
            count <= count_next;
        end
    end

    // output decode
    // Kit cells, so that synthesis keeps each gate as written.
    assign en_bias = run;
    assign en_loop = count[3];

    // boost is 1 at the reset code, so it is not unate towards its power-down level and
    // could pulse while the flops reset. pd forces it low in the gate itself, one gate
    // delay after pd and before any flop output moves.
    sg13g2_nor4_1  u_boost (.Y(boost), .A(pd), .B(~run), .C(count[3]), .D(count[2]));

    sg13g2_o21ai_1 u_rel_n (.Y(rel_clamp_n), .A1(count[1]), .A2(count[0]), .B1(count[3]));
    sg13g2_inv_1   u_rel   (.Y(rel_clamp), .A(rel_clamp_n));
    sg13g2_nand2_1 u_park  (.Y(park), .A(count[3]), .B(count[1]));
    sg13g2_and3_1  u_rdy   (.X(rdy), .A(count[3]), .B(count[2]), .C(count[1]));

`ifndef SYNTHESIS
    // decode self-check
    // The gates above are wired for code_at and CNT_*. This block derives every output from
    // code_at with the gates' equations and stops the simulation at time 0 if a count was
    // edited without rewiring them.
    initial begin : check_decode
        logic [3:0] code, change;
        logic       boost_on, loop_on, clamp_released, parked, ready;
        int         errors;

        errors = 0;
        for (int step = 0; step < int'(NCODE); step++) begin
            code           = code_at(step);
            boost_on       = ~code[3] & ~code[2];
            loop_on        = code[3];
            clamp_released = code[3] & (code[1] | code[0]);
            parked         = ~(code[3] & code[1]);
            ready          = code[3] & code[2] & code[1];
            if (boost_on       != (step >= int'(CNT_BIAS_ON) && step < int'(CNT_BOOST_OFF)) ||
                loop_on        != (step >= int'(CNT_LOOP_ON))   ||
                clamp_released != (step >= int'(CNT_CLAMP_REL)) ||
                parked         != (step <  int'(CNT_PARK_OFF))  ||
                ready          != (step >= int'(CNT_RDY))) begin
                $error("sequencer: decode of code c%0d (%b) disagrees with CNT_*", step, code);
                errors++;
            end

            change = (step > 0) ? (code ^ code_at(step - 1)) : 4'b0001;
            if ($countones(change) != 1) begin
                $error("sequencer: codes c%0d -> c%0d change %0d bits",
                       step - 1, step, $countones(change));
                errors++;
            end

            for (int earlier = 0; earlier < step; earlier++)
                if (code_at(earlier) == code) begin
                    $error("sequencer: code c%0d repeats c%0d", step, earlier);
                    errors++;
                end
        end

        if (NCODE != 14) begin
            $error("sequencer: code_at, the next-count table and the decode are written for 14 codes");
            errors++;
        end
        if (CNT_BIAS_ON != 0 || code_at(0) != 4'b0000) begin
            $error("sequencer: count 0 must be the reset code 0000");
            errors++;
        end
        if (errors != 0)
            $fatal(1, "sequencer: %0d decode errors", errors);
    end
`endif

endmodule
