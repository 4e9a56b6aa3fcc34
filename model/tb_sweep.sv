`timescale 1ns/1ps

// the model over all 256 codes, awake, one strobe a code, IOUT on the load of +load=FILE
// (see load_table); writes "code current" lines to +out=FILE
module tb_sweep;
    logic [7:0] d;
    logic       stb;
    real        iout;
    real        v_iout;
    integer     fd;
    string      out;

    trasink_model dac (
        .d(d), .stb(stb), .pd(1'b0), .en_bias(1'b1), .boost(1'b0), .en_loop(1'b1),
        .rel_clamp(1'b1), .park(1'b0), .v_iout(v_iout), .iout(iout)
    );

    load_table load_curve ();

    // the model and the load read their files at time 0, so the sweep starts after it
    initial begin
        if (!$value$plusargs("out=%s", out))
            $fatal(1, "tb_sweep: give +out=FILE");
        d = 8'h00;
        stb = 1'b0;
        v_iout = 0.0;
        #1;
        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "tb_sweep: cannot write %s", out);
        $fdisplay(fd, "code iout");
        v_iout = load_curve.voltage(0.0);
        #9;
        for (int c = 0; c < 256; c++) begin
            d = c[7:0];
            #5 stb = 1'b1;
            #5 stb = 1'b0;

            // the pin voltage where the load and the model agree
            for (int k = 0; k < 4; k++)
                v_iout = load_curve.voltage(dac.static_current(c[7:0], v_iout));
            #490;
            $fdisplay(fd, "%0d %.9e", c, iout);
        end
        $fclose(fd);
        $finish;
    end
endmodule
