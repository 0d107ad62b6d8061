`timescale 1ns/1fs

// One normal frame per interval of +intervals=FILE (seconds, one a line), q1 falling
module frames_tb;

    real  vdda = 1.2, vssa = 0.0, vddd = 1.2, vssd = 0.0, iref = 10e-6, vref = 0.4;
    logic clk = 0, q1 = 1, q2 = 1, selq = 0, qrise = 0, mode1 = 0, mode0 = 0;
    logic clk_off = 0, clk_offd = 1, cclk = 0, rst_n = 0;
    logic arm, valid;
    logic [9:0] code;

    kagtac_model dut (.*);

    always #31.25 cclk = ~cclk;

    real intervals [$];
    int  started, reported;

    // Interval list
    initial begin
        string file_name, line;
        real value;
        int handle;
        if (!$value$plusargs("intervals=%s", file_name))
            $fatal(1, "frames_tb: no +intervals=FILE given");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "frames_tb: cannot open %s", file_name);
        while ($fgets(line, handle) != 0)
            if ($sscanf(line, "%f", value) == 1) intervals.push_back(value);
            else if (line != "\n") $fatal(1, "frames_tb: unparsed line %s", line);
        $fclose(handle);
        if (intervals.size() == 0) $fatal(1, "frames_tb: %s holds no interval", file_name);
        #1000 rst_n = 1;

        // Every code is out within three frames of its own
        #((intervals.size() + 3) * 1000.0);
        $fatal(1, "frames_tb: %0d of %0d codes came out", reported, intervals.size());
    end

    // clk 20 ns after arm rises, q1 falls one interval later
    always @(posedge arm) begin
        if (started < intervals.size()) begin
            real interval;
            interval = intervals[started] * 1e9;
            started++;
            fork
                begin #20 clk = 1; #10 clk = 0; end
                begin #(20 + interval) q1 = 0; #200 q1 = 1; end
            join
        end
    end

    // Codes come out in the next frame
    always @(posedge valid) begin
        $display("frame %0d interval %.6e code %0d sample %.6e", reported, intervals[reported], code, dut.sampled);
        reported++;
        if (reported == intervals.size()) $finish;
    end

endmodule
