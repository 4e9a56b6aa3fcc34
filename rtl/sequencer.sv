`timescale 1ns/1ps
// trasink wake-up sequencer.
//
// Power-down (pd = 1, asynchronous): en_bias = boost = en_loop = rel_clamp = 0,
// park = 1, rdy = 0, every flop in reset, the clock gate closed.
//
// Release of pd: a two-flop synchroniser (sync1, run) takes in the released
// pd. The gated-clock edge at which 'run' rises is count 0; every later edge
// is one count (125 ns at the 8 MHz bench clock):
//
//   count  0 (CNT_BIAS_ON)   en_bias = 1, boost = 1
//   count  4 (CNT_BOOST_OFF) boost = 0
//   count  8 (CNT_LOOP_ON)   en_loop = 1
//   count  9 (CNT_CLAMP_REL) rel_clamp = 1
//   count 11 (CNT_PARK_OFF)  park = 0
//   count 13 (CNT_RDY)       rdy = 1; the count stops and the clock gate
//                            closes, so no flop sees a clock edge after it.
//
// Count 0 is the second rising clk edge after the release, count 13 the
// fifteenth: en_bias rises 1 to 2 clock periods after the release, rdy 13
// periods after en_bias.
//
// Power-down current sets the structure. In power-down at the fast_hot
// corner a kit flop (sg13g2_dfrbp_1) leaks about 21 nA and the clock gate,
// the one cell on the running clock, about 17 nA plus 0.13 uA of switching
// in its input stage; the budget for the whole sequencer is 0.40 uA. So the
// state is six flops only: the synchroniser (2) and a 4-bit count (4). The
// outputs are decoded from the count, in a way that cannot glitch:
//  * The count steps through CODE(0..13), a sequence in which one bit
//    changes per step (a Gray path, not the binary order), so at every
//    clock edge exactly one input of the decode changes.
//  * Each output is one flop output or one small gate tree in which every
//    state bit appears once (read-once): a single changing input then moves
//    the output monotonically, with no hazard. The decode gates are kit
//    cells instantiated here, so synthesis cannot restructure them.
//  * In power-down entry every flop output falls at once (in any order).
//    en_loop, rel_clamp, park and rdy are unate in the flop outputs in the
//    direction of their power-down level (they only use true Q's, and park
//    is a NAND), so they too can only move monotonically to that level.
//    boost cannot be (it is 1 at the reset code), so pd itself forces it
//    low in its gate, one gate delay after pd, well before any flop moves
//    (inverter, then at least three stages inside the flop).
//
//   code  b3 b2 b1 b0   en_bias boost en_loop rel_clamp park rdy
//   reset  0  0  0  0 (run = 0)  0     0       0        1    0
//   c0     0  0  0  0      1     1     0       0        1    0
//   c1     0  0  0  1      1     1     0       0        1    0
//   c2     0  0  1  1      1     1     0       0        1    0
//   c3     0  0  1  0      1     1     0       0        1    0
//   c4     0  1  1  0      1     0     0       0        1    0
//   c5     0  1  1  1      1     0     0       0        1    0
//   c6     0  1  0  1      1     0     0       0        1    0
//   c7     0  1  0  0      1     0     0       0        1    0
//   c8     1  1  0  0      1     0     1       0        1    0
//   c9     1  1  0  1      1     0     1       1        1    0
//   c10    1  0  0  1      1     0     1       1        1    0
//   c11    1  0  1  1      1     0     1       1        0    0
//   c12    1  0  1  0      1     0     1       1        0    0
//   c13    1  1  1  0      1     0     1       1        0    1
//
//   en_bias   = run
//   boost     = run & ~b3 & ~b2 & ~pd   (nor4: pd, ~run, b3, b2)
//   en_loop   = b3
//   rel_clamp = b3 & (b1 | b0)         (o21ai, inverter)
//   park      = ~(b3 & b1)             (nand2)
//   rdy       = b3 & b2 & b1           (and3)
//
// The localparams CNT_* state the sequence; the decode gates are wired for
// those counts and for CODE. A simulation-only check below (not seen by
// synthesis) re-derives every output from CODE through the gates' equations,
// compares it with CNT_*, and checks the one-bit steps: editing a count
// without rewiring the gates is reported at time 0 of any simulation.
//
// Clock gating, and why the synchroniser runs on the gated clock:
// the kit's integrated clock gate sg13g2_lgcp_1 (latch transparent while CLK is
// low, GCLK = CLK & latched GATE) is the only cell on the free-running clk.
// Its enable is  GATE = ~(pd | rdy).
//  * pd going high drops GATE at once; the latch is opaque while CLK is high,
//    so a GCLK pulse already under way completes at full width and GCLK then
//    stays low (glitch-free stop). The flops are reset asynchronously anyway.
//  * rdy rises just after a GCLK rising edge, while CLK is still high and the
//    latch is opaque; the latch takes GATE = 0 in the following low phase, so
//    that edge is the last one (glitch-free stop, the textbook ICG use).
//  * pd going low raises GATE asynchronously. If that happens while CLK is low
//    the next GCLK pulse is a full one; while CLK is high the latch waits for
//    the low phase. Only a release within the latch's own setup window around
//    a rising CLK edge can make the latch late, and the worst outcome is one
//    late or short first GCLK pulse. At that first edge only sync1 has D != Q
//    (every other flop still holds its reset value with D equal to it: run
//    takes sync1 = 0, the count holds while run = 0), so a malformed first
//    pulse can only disturb sync1, the metastable stage that run exists to
//    resolve (a full 125 ns period).
// Hence the synchroniser still sees the release although its clock is gated,
// and in power-down no flop sees the running clock. The alternative
// (synchroniser flops on the ungated clk, gate enabled by the synchronised
// release) would add the clock-path switching of two flops, 0.16 uA each at
// fast_hot (simulated: a dfrbp_1 held in reset draws 0.18 uA with the 8 MHz
// clock running against 0.02 uA with it stopped), to the power-down current.
//
// Power-down current of the synthesised netlist with the 8 MHz clock running
// (scripts/seq/seq_pd_try.sp): 0.36 uA at fast_hot (0.23 uA leakage, 0.13 uA
// switching in the clock gate's input stage), 0.10 uA at typical.

module sequencer (
    input  logic clk,        // 8 MHz bench clock, free-running, also in power-down
    input  logic pd,         // 1 = power-down, asynchronous
    output logic en_bias,    // bias generator on
    output logic boost,      // fast-start boost of the bias
    output logic en_loop,    // output regulation loop on
    output logic rel_clamp,  // 1 = release the output clamp (0 = clamp held)
    output logic park,       // 1 = output parked
    output logic rdy         // sequence complete
);

    // Counts of the sequence, in gated-clock edges from the synchronised release.
    localparam int unsigned CNT_BIAS_ON   = 0;   // en_bias and boost on
    localparam int unsigned CNT_BOOST_OFF = 4;   // boost off
    localparam int unsigned CNT_LOOP_ON   = 8;   // en_loop on
    localparam int unsigned CNT_CLAMP_REL = 9;   // clamp released
    localparam int unsigned CNT_PARK_OFF  = 11;  // park off
    localparam int unsigned CNT_RDY       = 13;  // rdy on, count stops

    // The count's codes, c0 to c13: one bit changes per step. (A function,
    // not an unpacked array localparam, which Icarus does not support.)
    localparam int unsigned NCODE = CNT_RDY + 1;
    function automatic logic [3:0] CODE(input int unsigned k);
        case (k)
            0:       CODE = 4'b0000;
            1:       CODE = 4'b0001;
            2:       CODE = 4'b0011;
            3:       CODE = 4'b0010;
            4:       CODE = 4'b0110;
            5:       CODE = 4'b0111;
            6:       CODE = 4'b0101;
            7:       CODE = 4'b0100;
            8:       CODE = 4'b1100;
            9:       CODE = 4'b1101;
            10:      CODE = 4'b1001;
            11:      CODE = 4'b1011;
            12:      CODE = 4'b1010;
            default: CODE = 4'b1110;   // 13, the last code
        endcase
    endfunction

    logic       rst_n;    // asynchronous reset of every flop: pd asserts it
    logic       gate;     // clock-gate enable
    logic       gclk;     // gated clock, the only clock of the flops
    logic       sync1;    // first synchroniser stage (may go metastable)
    logic       run;      // second stage: the synchronised release
    logic [3:0] b;        // count code
    logic [3:0] b_step;   // the next code
    logic       rel_n;    // ~rel_clamp, from the o21ai

    assign rst_n = ~pd;
    assign gate  = ~(pd | rdy);

    // Kit clock-gate cell on the clk port; it must survive synthesis as it is.
    sg13g2_lgcp_1 u_cg (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (gate)
    );

    // Next code: a table, for synthesis to map as it likes (glitches here are
    // sampled by the flops only). The count waits at c0 until run, and stays
    // at the last code; codes outside CODE (unreachable) go to the last one.
    // run = 0 occurs only at c0 (both are cleared together by pd), so run is
    // needed at c0 only.
    always_comb begin
        case (b)
            CODE(0):  b_step = run ? CODE(1) : CODE(0);
            CODE(1):  b_step = CODE(2);
            CODE(2):  b_step = CODE(3);
            CODE(3):  b_step = CODE(4);
            CODE(4):  b_step = CODE(5);
            CODE(5):  b_step = CODE(6);
            CODE(6):  b_step = CODE(7);
            CODE(7):  b_step = CODE(8);
            CODE(8):  b_step = CODE(9);
            CODE(9):  b_step = CODE(10);
            CODE(10): b_step = CODE(11);
            CODE(11): b_step = CODE(12);
            CODE(12): b_step = CODE(13);
            default:  b_step = CODE(13);   // c13 and the unreachable codes
        endcase
    end

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            run   <= 1'b0;
            b     <= CODE(0);
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
            b     <= b_step;
        end
    end

    // Output decode: kit cells, each input a flop output (or pd), one changing
    // input per clock edge; see the table above.
    assign en_bias = run;
    assign en_loop = b[3];

    sg13g2_nor4_1  u_boost (.Y(boost), .A(pd), .B(~run), .C(b[3]), .D(b[2]));
    sg13g2_o21ai_1 u_rel_n (.Y(rel_n), .A1(b[1]), .A2(b[0]), .B1(b[3]));
    sg13g2_inv_1   u_rel   (.Y(rel_clamp), .A(rel_n));
    sg13g2_nand2_1 u_park  (.Y(park), .A(b[3]), .B(b[1]));
    sg13g2_and3_1  u_rdy   (.X(rdy), .A(b[3]), .B(b[2]), .C(b[1]));

`ifndef SYNTHESIS
    // Simulation-only consistency check of CODE, the decode and CNT_*.
    initial begin : check_decode
        logic [3:0] c, step;
        logic       d_boost, d_loop, d_rel, d_park, d_rdy;
        int         errors;
        errors = 0;
        for (int k = 0; k < int'(NCODE); k++) begin
            c = CODE(k);
            d_boost = ~c[3] & ~c[2];
            d_loop  = c[3];
            d_rel   = c[3] & (c[1] | c[0]);
            d_park  = ~(c[3] & c[1]);
            d_rdy   = c[3] & c[2] & c[1];
            if (d_boost != (k >= int'(CNT_BIAS_ON) && k < int'(CNT_BOOST_OFF)) ||
                d_loop  != (k >= int'(CNT_LOOP_ON))   ||
                d_rel   != (k >= int'(CNT_CLAMP_REL)) ||
                d_park  != (k <  int'(CNT_PARK_OFF))  ||
                d_rdy   != (k >= int'(CNT_RDY))) begin
                $error("sequencer: decode of code c%0d (%b) disagrees with CNT_*", k, c);
                errors++;
            end
            step = (k > 0) ? (c ^ CODE(k - 1)) : 4'b0001;
            if ($countones(step) != 1) begin
                $error("sequencer: CODE steps c%0d -> c%0d change %0d bits",
                       k - 1, k, $countones(step));
                errors++;
            end
            for (int j = 0; j < k; j++)
                if (CODE(j) == CODE(k)) begin
                    $error("sequencer: CODE c%0d repeats c%0d", k, j);
                    errors++;
                end
        end
        if (NCODE != 14) begin
            $error("sequencer: CODE, the next-code table and the decode are written for 14 codes");
            errors++;
        end
        if (CNT_BIAS_ON != 0 || CODE(0) != 4'b0000) begin
            $error("sequencer: count 0 must be the reset code 0000");
            errors++;
        end
        if (errors != 0)
            $fatal(1, "sequencer: %0d decode errors", errors);
    end
`endif

endmodule
