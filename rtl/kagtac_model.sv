`timescale 1ns/1fs

// Real-number model of the kagtac macro. The edge path is reduced to its two
// capture flops, with the skew added to the Q event, and the integrator to the
// charge equation sampled when top falls. The comparator decides on the trial
// levels of a DAC with its own weights, and the frame sequencer is the
// product's own sar_logic, so the model and the transistors share it.
module kagtac_model (
    input  real        vdda,
    input  real        vssa,
    input  real        vddd,
    input  real        vssd,
    input  real        iref,
    input  real        vref,
    input  logic       clk,
    input  logic       q1,
    input  logic       q2,
    input  logic       selq,
    input  logic       qrise,
    input  logic       mode1,
    input  logic       mode0,
    input  logic       clk_off,
    input  logic       clk_offd,
    input  logic       cclk,
    input  logic       rst_n,
    output logic       arm,
    output logic [9:0] code,
    output logic       valid
);

    localparam real IREF_NOMINAL = 10e-6;
    localparam int  PARAMETER_COUNT = 17;

    // Parameters, SI units
    real current;
    real c_f;
    real c_pre;
    real skew;
    real tau_settle;
    real leak;
    real weight [10];
    real cmp_offset;

    // Parameter file
    string parameter_names [PARAMETER_COUNT] = '{
        "current", "c_f", "c_pre", "skew", "tau_settle", "leak",
        "w0", "w1", "w2", "w3", "w4", "w5", "w6", "w7", "w8", "w9",
        "cmp_offset"
    };

    function automatic int parameter_index(input string name);
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (parameter_names[i] == name) return i;
        return -1;
    endfunction

    task automatic read_parameters;
        string file_name, line, name, extra;
        real   value;
        real   values [PARAMETER_COUNT];
        bit    seen [PARAMETER_COUNT];
        int    handle, index, line_number, fields;

        if (!$value$plusargs("model_params=%s", file_name))
            $fatal(1, "kagtac_model: no +model_params=FILE given");
        handle = $fopen(file_name, "r");
        if (handle == 0)
            $fatal(1, "kagtac_model: cannot open %s", file_name);

        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            extra = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "kagtac_model: %s line %0d is not 'name value': %s", file_name, line_number, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "kagtac_model: %s line %0d has the unknown name %s", file_name, line_number, name);
            if (seen[index])
                $fatal(1, "kagtac_model: %s gives %s twice", file_name, name);
            seen[index] = 1;
            values[index] = value;
        end
        $fclose(handle);

        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (!seen[i]) $fatal(1, "kagtac_model: %s has no %s", file_name, parameter_names[i]);

        current    = values[0];
        c_f        = values[1];
        c_pre      = values[2];
        skew       = values[3];
        tau_settle = values[4];
        leak       = values[5];
        for (int k = 0; k < 10; k++) weight[k] = values[6 + k];
        cmp_offset = values[16];

        if (c_f <= 0.0 || tau_settle <= 0.0 || skew < 0.0)
            $fatal(1, "kagtac_model: c_f and tau_settle must be positive and skew not negative");
    endtask

    initial read_parameters();

    // Integrator output at the sample
    function automatic real sampled_output(input real window, input real transfer,
                                           input real vref_volts, input real iref_amps);
        real charge_step, pedestal;
        charge_step = 2.0 * current * (iref_amps / IREF_NOMINAL) * window / c_f;
        pedestal    = 2.0 * vref_volts * c_pre / c_f;
        return (charge_step - pedestal) * (1.0 - $exp(-transfer / tau_settle)) + leak * transfer;
    endfunction

    // Comparator against the DAC trial level
    function automatic logic decision(input real input_volts, input logic [9:0] trial, input real vref_volts);
        real total, level;
        total = 0.0;
        level = 0.0;
        for (int k = 0; k < 10; k++) begin
            total += weight[k];
            if (trial[k]) level += weight[k];
        end
        level = vref_volts / 512.0 * (level - total / 2.0);
        return input_volts + cmp_offset > level;
    endfunction

    // Code of one normal frame
    // interval runs from clk to the Q event, transfer from pre rising to top
    // falling (312.5 ns with a 16 MHz cclk). A window that never opens reads 0.
    function automatic int code_for_interval(input real interval, input real transfer,
                                             input real vref_volts, input real iref_amps);
        real sampled;
        logic [9:0] bits;
        if (interval + skew <= 0.0) return 0;
        sampled = sampled_output(interval + skew, transfer, vref_volts, iref_amps);
        bits = 10'd0;
        for (int k = 9; k >= 0; k--) begin
            bits[k] = 1'b1;
            bits[k] = decision(sampled, bits, vref_volts);
        end
        return bits;
    endfunction

    // Frame sequencer
    logic       cmp, wopen, wlive;
    logic       sh, rs, cmr, pre, top, trk, clkc;
    logic [9:0] hi, lo;

    sar_logic logic_core (
        .cclk(cclk), .rst_n(rst_n), .cmp(cmp), .wopen(wopen), .wlive(wlive),
        .arm(arm), .sh(sh), .rs(rs), .cmr(cmr), .pre(pre), .top(top), .trk(trk),
        .clkc(clkc), .hi(hi), .lo(lo), .code(code), .valid(valid)
    );

    // Edge sources
    // Both characterisation modes take clk_off as the CLK source and clk_offd
    // as the Q source, whatever selq is.
    logic characterise, clk_source, q_source, q_event, q_late;

    assign characterise = mode1 | mode0;
    assign clk_source   = characterise ? clk_off : clk;
    assign q_source     = characterise ? clk_offd : (selq ? q2 : q1);
    assign q_event      = ~(q_source ^ qrise);

    // Skew on the Q path
    initial q_late = 1'b0;
    always @(q_event) q_late <= #(skew * 1e9) q_event;

    // Capture flops, cleared while arm is low
    logic clk_seen, q_seen;
    real  time_open, time_close, window;

    always @(posedge clk_source or negedge arm)
        if (!arm) clk_seen <= 1'b0;
        else if (!clk_seen) begin
            clk_seen  <= 1'b1;
            time_open = $realtime;
            if (!q_seen) time_close = -1.0;
        end

    always @(posedge q_late or negedge arm)
        if (!arm) q_seen <= 1'b0;
        else if (!q_seen) begin
            q_seen <= 1'b1;
            if (clk_seen) time_close = $realtime;
        end

    initial begin
        clk_seen = 1'b0;
        q_seen   = 1'b0;
        wopen    = 1'b0;
        window   = 0.0;
    end

    assign wlive = clk_seen & ~q_seen;

    // Window flag, held until the integrator reset
    always @(posedge clk_seen or posedge rs)
        if (rs) wopen <= 1'b0;
        else    wopen <= ~q_seen;

    always @(negedge wlive)
        if (time_close >= 0.0) window = (time_close - time_open) * 1e-9;

    // Transfer and sample
    real time_transfer, sampled;

    initial sampled = 0.0;

    always @(posedge pre) time_transfer = $realtime;

    always @(negedge top)
        sampled = sampled_output(window, ($realtime - time_transfer) * 1e-9, vref, iref);

    // Comparator, clocked by clkc
    initial cmp = 1'b0;

    always @(posedge clkc) cmp <= decision(sampled, hi, vref);

endmodule
