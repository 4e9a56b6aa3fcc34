`timescale 1ns/1ps

module seqbench;

    localparam real        HALF_PERIOD = 62.5;
    localparam real        PERIOD      = 2.0 * HALF_PERIOD;
    localparam real        WAKE_LIMIT  = 3000.0;
    localparam real        STOP_TIME   = 4000.0;
    localparam real        LSB         = 200e-6 / 255.0;
    localparam logic [7:0] MID_SCALE   = 8'd128;

    // outputs, in the order that the sequence moves them
    localparam int NOUT      = 6;
    localparam int EN_BIAS   = 0;
    localparam int BOOST     = 1;
    localparam int EN_LOOP   = 2;
    localparam int REL_CLAMP = 3;
    localparam int PARK      = 4;
    localparam int RDY       = 5;
    localparam logic [NOUT-1:0] PD_LEVELS = 6'b010000;

    // sequence events, each at its gated-clock edge counted from the release
    // The synchroniser takes the first two edges, so count 0 is edge 2 and count n is edge n + 2.
    localparam int NEVENT    = 7;
    localparam int LAST_EDGE = 15;

    function automatic string out_name(input int k);
        case (k)
            EN_BIAS:   return "en_bias";
            BOOST:     return "boost";
            EN_LOOP:   return "en_loop";
            REL_CLAMP: return "rel_clamp";
            PARK:      return "park";
            default:   return "rdy";
        endcase
    endfunction

    function automatic int event_out(input int e);
        case (e)
            0: return EN_BIAS;
            1: return BOOST;
            2: return BOOST;
            3: return EN_LOOP;
            4: return REL_CLAMP;
            5: return PARK;
            default: return RDY;
        endcase
    endfunction

    function automatic logic event_level(input int e);
        return !(e == 2 || e == 5);
    endfunction

    function automatic int event_edge(input int e);
        case (e)
            0: return 2;
            1: return 2;
            2: return 6;
            3: return 10;
            4: return 11;
            5: return 13;
            default: return 15;
        endcase
    endfunction

    function automatic string event_name(input int e);
        return {out_name(event_out(e)), event_level(e) ? " rises" : " falls"};
    endfunction

    logic       clk;
    logic       pd;
    logic [7:0] d;
    logic       stb;
    logic       en_bias, boost, en_loop, rel_clamp, park, rdy;
    real        iout;

    sequencer dut (
        .clk       (clk),
        .pd        (pd),
        .en_bias   (en_bias),
        .boost     (boost),
        .en_loop   (en_loop),
        .rel_clamp (rel_clamp),
        .park      (park),
        .rdy       (rdy)
    );

    // IOUT held at a typical level of the LED driver's diode
    localparam real V_IOUT = 0.8;

    trasink_model model (
        .d         (d),
        .stb       (stb),
        .pd        (pd),
        .en_bias   (en_bias),
        .boost     (boost),
        .en_loop   (en_loop),
        .rel_clamp (rel_clamp),
        .park      (park),
        .v_iout    (V_IOUT),
        .iout      (iout)
    );

    // clock, stopped by clearing clk_running at the level to hold
    bit clk_running;
    initial begin
        clk = 1'b0;
        forever begin
            #(HALF_PERIOD);
            if (clk_running)
                clk = ~clk;
        end
    end

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic real min(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    function automatic real max(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    // $countones of an expression miscounts in Icarus 13, so the bits are summed here
    function automatic int bits_changed(input logic [3:0] old_code, input logic [3:0] new_code);
        int n;
        n = 0;
        for (int i = 0; i < 4; i++)
            if (old_code[i] !== new_code[i])
                n++;
        return n;
    endfunction

    int stop_edges[3] = '{1, 5, 11};

    // failures
    int  failures;
    int  checks;
    real bias_shortest = 1e9;
    real bias_longest  = 0.0;
    real wake_shortest = 1e9;
    real wake_longest  = 0.0;
    real error_largest = 0.0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("missed at %0.4f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // recorders, cleared at every release
    logic [NOUT-1:0] outs;
    logic [NOUT-1:0] outs_seen;
    int              changes  [NOUT];
    real             rose_at  [NOUT];
    real             fell_at  [NOUT];
    int              rose_edge[NOUT];
    int              fell_edge[NOUT];
    int              edges;
    int              count_steps;
    logic [3:0]      count_seen;
    logic [15:0]     codes_visited;
    real             released_at;

    assign outs = {rdy, park, rel_clamp, en_loop, boost, en_bias};

    always @(outs) begin
        for (int k = 0; k < NOUT; k++)
            if (outs[k] !== outs_seen[k]) begin
                changes[k]++;
                if (outs[k] === 1'b1 && rose_at[k] < 0.0) begin
                    rose_at[k]   = $realtime;
                    rose_edge[k] = edges;
                end else if (outs[k] !== 1'b1 && fell_at[k] < 0.0) begin
                    fell_at[k]   = $realtime;
                    fell_edge[k] = edges;
                end
            end
        outs_seen = outs;
    end

    always @(posedge dut.gclk)
        edges++;

    // count steps: one bit at a time, never back to a code already passed
    always @(dut.count)
        if (pd === 1'b0) begin
            count_steps++;
            check(bits_changed(count_seen, dut.count) == 1,
                  $sformatf("count stepped from %b to %b, not one bit", count_seen, dut.count));
            check(!codes_visited[dut.count],
                  $sformatf("count came back to %b in one wake-up", dut.count));
            codes_visited[dut.count] = 1'b1;
            count_seen = dut.count;
        end

    task automatic clear_records();
        for (int k = 0; k < NOUT; k++) begin
            changes[k]   = 0;
            rose_at[k]   = -1.0;
            fell_at[k]   = -1.0;
            rose_edge[k] = -1;
            fell_edge[k] = -1;
        end
        edges         = 0;
        count_steps   = 0;
        count_seen    = dut.count;
        codes_visited = 16'b0;
        codes_visited[dut.count] = 1'b1;
    endtask

    function automatic real event_time(input int e);
        return event_level(e) ? rose_at[event_out(e)] : fell_at[event_out(e)];
    endfunction

    function automatic int event_at_edge(input int e);
        return event_level(e) ? rose_edge[event_out(e)] : fell_edge[event_out(e)];
    endfunction

    // release at a given delay after a rising clk edge
    task automatic release_pd(input real after_edge);
        @(posedge clk);
        #(after_edge);
        clear_records();
        released_at = $realtime;
        pd = 1'b0;
    endtask

    // every wait is bounded, so that a broken sequencer still gets its failures counted
    task automatic wait_edges(input int n, input string run);
        real start;
        start = $realtime;
        while (edges < n && $realtime - start < (n + 2) * PERIOD)
            #1;
        check(edges >= n, $sformatf("%s: gated-clock edge %0d never came", run, n));
    endtask

    task automatic wait_rdy(input real limit);
        real start;
        start = $realtime;
        while (rdy !== 1'b1 && $realtime - start < limit)
            #1;
    endtask

    // the sequence up to gated-clock edge last_edge: each event at its edge, in order,
    // every output changed exactly as often as its events
    task automatic check_sequence(input int last_edge, input string run);
        int  expected;
        real previous;

        check(edges == last_edge,
              $sformatf("%s: %0d gated-clock edges since the release, %0d expected", run, edges, last_edge));
        check(count_steps == ((last_edge > 2) ? last_edge - 2 : 0),
              $sformatf("%s: the count stepped %0d times by edge %0d", run, count_steps, last_edge));

        for (int e = 0; e < NEVENT; e++)
            if (event_edge(e) <= last_edge && event_time(e) < 0.0)
                check(1'b0, $sformatf("%s: %s missing by gated-clock edge %0d",
                                      run, event_name(e), last_edge));
            else if (event_edge(e) <= last_edge)
                check(event_at_edge(e) == event_edge(e),
                      $sformatf("%s: %s at gated-clock edge %0d, not %0d",
                                run, event_name(e), event_at_edge(e), event_edge(e)));
            else
                check(event_time(e) < 0.0,
                      $sformatf("%s: %s before its edge %0d", run, event_name(e), event_edge(e)));

        previous = released_at;
        for (int e = 0; e < NEVENT; e++)
            if (e != 1 && event_edge(e) <= last_edge && event_time(e) >= 0.0) begin
                check(event_time(e) > previous,
                      $sformatf("%s: %s at %0.4f us, not after the step before it (%0.4f us)",
                                run, event_name(e), event_time(e) / 1000.0, previous / 1000.0));
                previous = event_time(e);
            end
        if (last_edge >= event_edge(0))
            check(rose_at[BOOST] >= 0.0 && rose_at[BOOST] <= rose_at[EN_BIAS] &&
                  (fell_at[BOOST] < 0.0 || fell_at[BOOST] > rose_at[EN_BIAS]),
                  $sformatf("%s: boost not high as en_bias rose", run));

        for (int k = 0; k < NOUT; k++) begin
            expected = 0;
            for (int e = 0; e < NEVENT; e++)
                if (event_out(e) == k && event_edge(e) <= last_edge)
                    expected++;
            check(changes[k] == expected,
                  $sformatf("%s: %s changed %0d times by edge %0d, %0d expected",
                            run, out_name(k), changes[k], last_edge, expected));
        end
    endtask

    // after rdy: the clock gate is closed, nothing moves with clk running
    task automatic check_gate_closed(input string run);
        int         edges_before, changes_before;
        logic [3:0] count_before;

        edges_before   = edges;
        count_before   = dut.count;
        changes_before = 0;
        for (int k = 0; k < NOUT; k++)
            changes_before += changes[k];
        #(16 * PERIOD);
        for (int k = 0; k < NOUT; k++)
            changes_before -= changes[k];
        check(edges == edges_before && dut.count === count_before && changes_before == 0,
              $sformatf("%s: %0d gated-clock edges in 16 clk periods after rdy",
                        run, edges - edges_before));
    endtask

    // a whole wake-up, from the release to 16 periods after rdy
    task automatic wake_up(input real after_edge, input string run);
        real i_mid;

        release_pd(after_edge);
        wait_rdy(WAKE_LIMIT);
        i_mid = model.static_current(MID_SCALE, V_IOUT);
        check(rdy === 1'b1,
              $sformatf("%s: rdy not high %0.1f us after pd fell", run, WAKE_LIMIT / 1000.0));
        if (rose_at[EN_BIAS] >= 0.0) begin
            bias_shortest = min(bias_shortest, rose_at[EN_BIAS] - released_at);
            bias_longest  = max(bias_longest, rose_at[EN_BIAS] - released_at);
        end
        if (rdy === 1'b1) begin
            wake_shortest = min(wake_shortest, rose_at[RDY] - released_at);
            wake_longest  = max(wake_longest, rose_at[RDY] - released_at);
            error_largest = max(error_largest, distance(iout, i_mid));
        end
        check(distance(iout, i_mid) <= 0.5 * LSB,
              $sformatf("%s: iout %0.3f uA at rdy, %0.3f uA settled", run, iout * 1e6, i_mid * 1e6));
        if ($realtime < released_at + WAKE_LIMIT)
            #(released_at + WAKE_LIMIT - $realtime);
        check(distance(iout, i_mid) <= 0.5 * LSB,
              $sformatf("%s: iout %0.3f uA %0.1f us after pd fell, %0.3f uA settled",
                        run, iout * 1e6, WAKE_LIMIT / 1000.0, i_mid * 1e6));
        check_sequence(LAST_EDGE, run);
        check_gate_closed(run);
    endtask

    // power-down entry: every output at its level at once, the model's current too, and
    // nothing moves while pd is held with clk running
    task automatic enter_pd(input string run);
        int changes_before[NOUT];
        int edges_before;

        for (int k = 0; k < NOUT; k++)
            changes_before[k] = changes[k];
        pd = 1'b1;
        #1ps;
        check(outs === PD_LEVELS,
              $sformatf("%s: outputs %b 1 ps after pd rose, %b expected", run, outs, PD_LEVELS));
        for (int k = 0; k < NOUT; k++)
            check(changes[k] - changes_before[k] <= 1,
                  $sformatf("%s: %s pulsed as pd rose", run, out_name(k)));
        #10;
        check(iout == model.i_pd,
              $sformatf("%s: iout %0.4f uA 10 ns after pd rose, %0.4f uA in power-down",
                        run, iout * 1e6, model.i_pd * 1e6));

        edges_before = edges;
        for (int k = 0; k < NOUT; k++)
            changes_before[k] = changes[k];
        #(8 * PERIOD);
        check(edges == edges_before,
              $sformatf("%s: %0d gated-clock edges in power-down", run, edges - edges_before));
        for (int k = 0; k < NOUT; k++)
            check(changes[k] == changes_before[k],
                  $sformatf("%s: %s moved in power-down", run, out_name(k)));
    endtask

    // clk stopped after gated-clock edge at_edge, at a given level, then restarted
    task automatic stop_clock(input int at_edge, input logic level, input string run);
        int         edges_before, changes_before;
        logic [3:0] count_before;

        release_pd(20.0);
        wait_edges(at_edge, run);
        if (level == 1'b0)
            @(negedge clk);
        else
            #1;
        clk_running = 1'b0;

        edges_before   = edges;
        count_before   = dut.count;
        changes_before = 0;
        for (int k = 0; k < NOUT; k++)
            changes_before += changes[k];
        #(STOP_TIME);
        for (int k = 0; k < NOUT; k++)
            changes_before -= changes[k];
        check(clk === level, $sformatf("%s: clk not held at %b", run, level));
        check(edges == edges_before && dut.count === count_before && changes_before == 0,
              $sformatf("%s: the sequence moved while clk was stopped", run));
        clk_running = 1'b1;

        wait_rdy(WAKE_LIMIT);
        check(rdy === 1'b1, $sformatf("%s: rdy not high %0.1f us after clk restarted",
                                      run, WAKE_LIMIT / 1000.0));
        #(4 * PERIOD);
        check_sequence(LAST_EDGE, run);
        check_gate_closed(run);
        enter_pd(run);
    endtask

    initial begin : run_bench
        string run;
        string held;
        real   after_edge;

        failures    = 0;
        checks      = 0;
        clk_running = 1'b1;
        released_at = 0.0;
        clear_records();

        // pd here, not in the declaration: the change from x is the edge that resets the flops
        pd  = 1'b1;
        d   = 8'hxx;
        stb = 1'b0;

        // mid-scale code loaded by a strobe in power-down
        #200;
        d = MID_SCALE;
        #100 stb = 1'b1;
        #100 stb = 1'b0;
        #100 d = 8'hxx;
        #500;
        check(outs === PD_LEVELS, $sformatf("outputs %b in power-down, %b expected", outs, PD_LEVELS));
        check(iout == model.i_pd, "iout not at its power-down level before the first release");

        // wake-ups, pd released at eight phases of clk, four with clk high and four with it
        // low; a release while clk is high may pass a shortened first pulse through the
        // clock stop, which then counts as gated-clock edge 1
        for (int phase = 0; phase < 8; phase++) begin
            after_edge = 10.0 + 15.0 * phase;
            run = $sformatf("wake-up %0.0f ns after a clk edge", after_edge);
            wake_up(after_edge, run);
            enter_pd(run);
        end

        // pd at every count, with clk high and with clk low, then a whole wake-up. The low
        // case waits for clk's fall, not a fixed time: edge 1 may be the shortened pulse at
        // the release, 75 ns ahead of the next clk edge.
        for (int edge_index = 1; edge_index <= LAST_EDGE + 1; edge_index++)
            for (int phase = 0; phase < 2; phase++) begin
                after_edge = (phase == 0) ? 30.0 : 90.0;
                if (edge_index <= LAST_EDGE) begin
                    if (phase == 0)
                        run = $sformatf("pd 30 ns after gated-clock edge %0d", edge_index);
                    else
                        run = $sformatf("pd 30 ns after the clk fall that follows gated-clock edge %0d",
                                        edge_index);
                    release_pd(50.0);
                    wait_edges(edge_index, run);
                    if (phase == 1)
                        @(negedge clk);
                    #30;
                    check_sequence(edge_index, run);
                end else begin
                    run = $sformatf("pd %0.0f ns after a clk edge once rdy is high", after_edge);
                    release_pd(50.0);
                    wait_rdy(WAKE_LIMIT);
                    repeat (3) @(posedge clk);
                    #(after_edge);
                    check_sequence(LAST_EDGE, run);
                end
                enter_pd(run);

                run = {"wake-up after ", run};
                wake_up(70.0, run);
                enter_pd(run);
            end

        // clk stopped mid-sequence, held low and held high
        foreach (stop_edges[i])
            for (int level = 0; level < 2; level++) begin
                if (level == 0)
                    held = "low";
                else
                    held = "high";
                run = $sformatf("clk held %s for %0.1f us after gated-clock edge %0d",
                                held, STOP_TIME / 1000.0, stop_edges[i]);
                stop_clock(stop_edges[i], level[0], run);

                run = {"wake-up after ", run};
                wake_up(70.0, run);
                enter_pd(run);
            end

        $display("seqbench: en_bias %0.2f to %0.2f clk periods after pd fell",
                 bias_shortest / PERIOD, bias_longest / PERIOD);
        $display("seqbench: rdy %0.4f to %0.4f us after pd fell, iout at rdy within %0.4f LSB of its settled value",
                 wake_shortest / 1000.0, wake_longest / 1000.0, error_largest / LSB);
        $display("seqbench: %0d checks, %0d missed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin : watchdog
        #2ms;
        $display("missed: the bench had not ended after 2 ms");
        $fatal(1, "seqbench: time-out");
    end

endmodule
