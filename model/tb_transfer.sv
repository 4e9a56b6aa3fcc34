`timescale 1ns/1ps

// the model's static transfer over all 256 codes, without time stepping, IOUT on a load
// given as a table of its voltage against its current (+load=FILE, as in tb_sweep); writes
// "code current" lines to +out=FILE
module tb_transfer;
    real    iout;
    real    v_iout;
    integer fd;
    string  out;

    trasink_model dac (
        .d(8'h00), .stb(1'b0), .pd(1'b0), .en_bias(1'b1), .boost(1'b0), .en_loop(1'b1),
        .rel_clamp(1'b1), .park(1'b0), .v_iout(v_iout), .iout(iout)
    );

    load_table load_curve ();

    // the model and the load read their files at time 0, so the codes are evaluated after it
    initial begin
        if (!$value$plusargs("out=%s", out))
            $fatal(1, "tb_transfer: give +out=FILE");
        #1;
        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "tb_transfer: cannot write %s", out);
        $fdisplay(fd, "code iout");
        v_iout = load_curve.voltage(0.0);
        for (int c = 0; c < 256; c++) begin
            // the pin voltage where the load and the model agree, found as tb_sweep does
            for (int k = 0; k < 4; k++)
                v_iout = load_curve.voltage(dac.static_current(c[7:0], v_iout));
            $fdisplay(fd, "%0d %.9e", c, dac.static_current(c[7:0], v_iout));
        end
        $fclose(fd);
        $finish;
    end
endmodule
