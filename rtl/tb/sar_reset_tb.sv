`timescale 1ns/1ps

// Reset test of sar_logic from unknown registers
module sar_reset_tb;

    localparam real CCLK_PERIOD = 62.5;
    localparam real RESET_TIME = 700.0;
    localparam int CHECKED_CYCLES = 64;

    logic       cclk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       wopen = 1'b0;
    logic       wlive = 1'b0;
    logic       arm, sh, rs, cmr, pre, top, trk, clkc, valid;
    logic [9:0] hi, lo, code;

    sar_logic dut (.*);

    always #(CCLK_PERIOD / 2) cclk = ~cclk;

    // Inputs move in mid-cycle, away from both cclk edges
    int unsigned seed = 32'd20715;
    always @(posedge cclk) begin
        #(CCLK_PERIOD / 4);
        {cmp, wopen, wlive} = 3'($urandom(seed));
    end

    // Every output bit in one vector, so each can be counted once
    wire [38:0] outputs = {arm, sh, rs, cmr, pre, top, trk, clkc, valid, hi, lo, code};
    string names [39];
    logic [38:0] unknown_seen = '0;

    function automatic logic [38:0] unknown_bits(logic [38:0] value);
        for (int i = 0; i < 39; i++) unknown_bits[i] = $isunknown(value[i]);
    endfunction

    initial begin
        int released_edges;
        int count;

        foreach (names[i]) names[i] = "";
        names[38] = "arm";  names[37] = "sh";  names[36] = "rs";  names[35] = "cmr";
        names[34] = "pre";  names[33] = "top"; names[32] = "trk"; names[31] = "clkc";
        names[30] = "valid";
        for (int i = 0; i < 10; i++) begin
            names[20 + i] = $sformatf("hi[%0d]", i);
            names[10 + i] = $sformatf("lo[%0d]", i);
            names[i] = $sformatf("code[%0d]", i);
        end

        // rst_n starts unknown, like a pin during supply ramp, and falls at 1 ns
        #1 rst_n = 1'b0;
        #(RESET_TIME) rst_n = 1'b1;

        // The synchroniser releases on the second rising edge after rst_n
        repeat (2) @(posedge cclk);
        #0.001;

        released_edges = 0;
        while (released_edges < 2 * CHECKED_CYCLES) begin
            @(cclk);
            #0.001;
            unknown_seen |= unknown_bits(outputs);
            released_edges++;
        end

        count = 0;
        for (int i = 38; i >= 0; i--)
            if (unknown_seen[i]) begin
                $display("unknown after reset: %s", names[i]);
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
