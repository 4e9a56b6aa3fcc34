`timescale 1ns/1ps

// Real-number model of trasink. The current sunk into IOUT at pin voltage v is
//
//     I(code, v) = i_pin0(v) + gain * sum_k b_k * (i_k + g_k * dv(code))
//     dv(code)   = dv0 + r_sum * sum_k b_k * i_k
//
// i_pin0(v) is the pin current at code 0, the keep-alive less the return into IOUT, which
// falls as v rises towards VDD and the return's PMOS leaves saturation. i_k is bit k's
// current with its drains at VX, g_k its output conductance, and dv the summing node's
// offset from VX, which moves with the current the loop carries. The output follows I with
// the loop's time constant once the sequencer has released the loop; in power-down, or
// while the bits are parked, the bits carry no output current.
module trasink_model #(
    parameter string PARAM_FILE = ""
) (
    input  logic [7:0] d,
    input  logic       stb,
    input  logic       pd,
    input  logic       en_bias,
    input  logic       boost,
    input  logic       en_loop,
    input  logic       rel_clamp,
    input  logic       park,
    input  real        v_iout,
    output real        iout
);

    localparam int PIN_POINTS = 16;

    // parameters, SI units
    real gain     = 1.0;
    real dv0      = 0.0;
    real r_sum    = 0.0;
    real tau      = 10e-9;
    real tau_wake = 0.2e-6;
    real i_pd     = 2e-9;
    real i_bit [8];
    real g_bit [8];
    real pin_v [PIN_POINTS];
    real pin_i [PIN_POINTS];
    int  pin_count = 0;

    logic [7:0] code;
    real        target;
    real        state;
    real        step_s;

    // parameter file: one "name value" pair a line; pin_vN and pin_iN in rising voltage
    initial begin : read_parameters
        integer fd, n;
        string  name;
        real    value;
        string  file;

        for (int k = 0; k < 8; k++) begin
            i_bit[k] = (200e-6 / 255.0) * (1 << k);
            g_bit[k] = 0.0;
        end
        file = PARAM_FILE;
        void'($value$plusargs("params=%s", file));
        if (file != "") begin
            fd = $fopen(file, "r");
            if (fd == 0)
                $fatal(1, "trasink_model: cannot open %s", file);
            while (!$feof(fd)) begin
                n = $fscanf(fd, "%s %e\n", name, value);
                if (n == 2) set_parameter(name, value);
                else if (n > 0) $fatal(1, "trasink_model: unreadable line in %s", file);
            end
            $fclose(fd);
        end
        for (int k = 1; k < pin_count; k++)
            if (!(pin_v[k] > pin_v[k - 1]))
                $fatal(1, "trasink_model: pin_v%0d is not above pin_v%0d", k, k - 1);
    end

    task automatic set_parameter(input string name, input real value);
        bit known;
        known = 1'b1;
        if (name == "gain") gain = value;
        else if (name == "dv0") dv0 = value;
        else if (name == "r_sum") r_sum = value;
        else if (name == "tau") tau = value;
        else if (name == "tau_wake") tau_wake = value;
        else if (name == "i_pd") i_pd = value;
        else if (name == "i_zs") begin
            pin_v[0] = 0.0;
            pin_i[0] = value;
            pin_count = 1;
        end else begin
            known = 1'b0;
            for (int k = 0; k < 8; k++) begin
                if (name == $sformatf("i%0d", k)) begin
                    i_bit[k] = value;
                    known = 1'b1;
                end
                if (name == $sformatf("g%0d", k)) begin
                    g_bit[k] = value;
                    known = 1'b1;
                end
            end
            for (int k = 0; k < PIN_POINTS; k++) begin
                if (name == $sformatf("pin_v%0d", k)) begin
                    pin_v[k] = value;
                    pin_count = (k + 1 > pin_count) ? k + 1 : pin_count;
                    known = 1'b1;
                end
                if (name == $sformatf("pin_i%0d", k)) begin
                    pin_i[k] = value;
                    pin_count = (k + 1 > pin_count) ? k + 1 : pin_count;
                    known = 1'b1;
                end
            end
        end
        if (!known)
            $fatal(1, "trasink_model: unknown parameter %s", name);
    endtask

    // pin current at code 0: linear between the points, held beyond the ends
    function automatic real pin_current(input real v);
        if (pin_count == 0)
            return 0.64e-6;
        if (pin_count == 1 || v <= pin_v[0])
            return pin_i[0];
        for (int k = 1; k < pin_count; k++)
            if (v <= pin_v[k])
                return pin_i[k - 1] + (pin_i[k] - pin_i[k - 1]) * (v - pin_v[k - 1])
                       / (pin_v[k] - pin_v[k - 1]);
        return pin_i[pin_count - 1];
    endfunction

    // static transfer
    function automatic real static_current(input logic [7:0] c, input real v);
        real selected, dv, sum;
        selected = 0.0;
        for (int k = 0; k < 8; k++)
            if (c[k]) selected += i_bit[k];
        dv = dv0 + r_sum * selected;
        sum = 0.0;
        for (int k = 0; k < 8; k++)
            if (c[k]) sum += i_bit[k] + g_bit[k] * dv;
        return pin_current(v) + gain * sum;
    endfunction

    // data latches load on the rising strobe edge
    initial code = 8'h00;
    always @(posedge stb) code <= d;

    // what the output heads for
    function automatic real target_now();
        if (pd || !en_bias)
            return i_pd;
        else if (!en_loop || !rel_clamp || park)
            return pin_current(v_iout);
        else
            return static_current(code, v_iout);
    endfunction

    // first-order approach in 1 ns steps: the gate line's time constant while the bias
    // starts, the loop's once it is released
    initial begin
        state  = 0.0;
        step_s = 1e-9;
        forever begin
            #1;
            target = target_now();
            if (pd || !en_bias)
                state = target;
            else if (boost || !en_loop)
                state += (target - state) * (1.0 - $exp(-step_s / tau_wake));
            else
                state += (target - state) * (1.0 - $exp(-step_s / tau));
        end
    end

    assign iout = state;

endmodule
