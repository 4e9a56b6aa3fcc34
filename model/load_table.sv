`timescale 1ns/1ps

// a load on IOUT given as a table of its voltage against its current (+load=FILE, "current
// voltage" lines, rising current), read at time 0
module load_table;
    localparam int POINTS = 2000;

    real current_at [POINTS];
    real voltage_at [POINTS];
    int  count = 0;

    initial begin : read_table
        string  file;
        real    current, voltage;
        integer fd, n;

        if (!$value$plusargs("load=%s", file))
            $fatal(1, "load_table: give +load=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "load_table: cannot open %s", file);
        while (!$feof(fd) && count < POINTS) begin
            n = $fscanf(fd, "%e %e\n", current, voltage);
            if (n != 2)
                $fatal(1, "load_table: unreadable line in %s", file);
            current_at[count] = current;
            voltage_at[count] = voltage;
            count++;
        end
        $fclose(fd);
        if (count < 2)
            $fatal(1, "load_table: %s holds fewer than two points", file);
    end

    // voltage at a current, linear between the points, held beyond the ends
    function automatic real voltage(input real current);
        if (current <= current_at[0])
            return voltage_at[0];
        for (int k = 1; k < count; k++)
            if (current <= current_at[k])
                return voltage_at[k - 1] + (voltage_at[k] - voltage_at[k - 1])
                       * (current - current_at[k - 1]) / (current_at[k] - current_at[k - 1]);
        return voltage_at[count - 1];
    endfunction
endmodule
