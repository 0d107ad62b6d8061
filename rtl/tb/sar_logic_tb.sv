`timescale 1ns/1fs

// Self-checking bench of the SAR logic inside the kagtac model
module sar_logic_tb;

    localparam real CCLK_PERIOD = 62.5;
    localparam real RESET_TIME = 700.0;
    localparam real TRANSFER = 312.5e-9;
    localparam real VREF = 0.4;
    localparam real IREF = 10e-6;
    localparam real SLOPE_DELAY = 1.6;
    localparam int  FRAMES = 300;
    localparam int  RESET_FRAME = 150;

    typedef enum {
        NORMAL, NO_CLK, NO_Q, Q_BEFORE_CLK, SECOND_EDGE, EARLY_CLK,
        LATE_CLOSED, LATE_OPEN, CLK_AFTER_ARM, OFFSET, SLOPE
    } frame_kind;

    // Macro pins
    real        vdda = 1.2, vssa = 0.0, vddd = 1.2, vssd = 0.0;
    real        iref = IREF, vref = VREF;
    logic       clk = 1'b0, q1 = 1'b1, q2 = 1'b1, selq = 1'b0, qrise = 1'b0;
    logic       mode1 = 1'b0, mode0 = 1'b0, clk_off = 1'b0, clk_offd = 1'b1;
    logic       cclk = 1'b0, rst_n;
    logic       arm, valid;
    logic [9:0] code;

    kagtac_model dut (.*);

    always #(CCLK_PERIOD / 2) cclk = ~cclk;

    integer seed = 5102;
    int failures = 0;
    int checks = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.3f ns: %s", $realtime, message);
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'($unsigned($random(seed)) % 100001) / 100000.0;
    endfunction

    // Frame table reference
    // edges counts rising cclk edges since rst_n rose. The synchroniser releases
    // on edge 2, which starts cycle 0 of frame 1, the frame that only holds the
    // integrator in reset. Frame 2 is the first armed frame.
    int  edges = 0;
    int  frame, cycle;
    bit  in_reset = 1'b1;

    // Codes waiting for their valid pulse, one per armed frame
    int        expected [$];
    string     described [$];
    int        valid_count = 0;
    logic [9:0] held_code = 10'd0;

    // Edges of one frame, in ns after arm rises
    task automatic drive_frame(input frame_kind kind, input real interval, output int code_expected,
                               output string description);
        real clk_at, q_at, other_q_at;
        bit  q_level;
        bit  characterise;

        characterise = kind == OFFSET || kind == SLOPE;
        clk_at = uniform(5.0, 50.0);
        q_at = clk_at + interval;
        case (kind)
            NORMAL: code_expected = dut.code_for_interval(interval * 1e-9, TRANSFER, VREF, IREF);
            NO_CLK: code_expected = 0;
            NO_Q: code_expected = 1023;
            Q_BEFORE_CLK: begin
                q_at = clk_at - uniform(1.0, 4.0);
                code_expected = 0;
            end
            SECOND_EDGE: code_expected = dut.code_for_interval(interval * 1e-9, TRANSFER, VREF, IREF);
            EARLY_CLK: begin
                clk_at = uniform(0.5, 4.5);
                q_at = clk_at + interval;
                code_expected = dut.code_for_interval(interval * 1e-9, TRANSFER, VREF, IREF);
            end
            LATE_CLOSED: begin
                clk_at = uniform(51.0, 58.0);
                q_at = clk_at + interval;
                code_expected = dut.code_for_interval(interval * 1e-9, TRANSFER, VREF, IREF);
            end
            LATE_OPEN: begin
                clk_at = uniform(58.0, 61.0);
                q_at = CCLK_PERIOD + uniform(1.0, 3.0);
                code_expected = 1023;
            end
            CLK_AFTER_ARM: begin
                clk_at = CCLK_PERIOD + uniform(1.0, 10.0);
                q_at = clk_at + interval;
                code_expected = 0;
            end
            OFFSET: code_expected = dut.code_for_interval(0.0, TRANSFER, VREF, IREF);
            SLOPE: code_expected = dut.code_for_interval(SLOPE_DELAY * 1e-9, TRANSFER, VREF, IREF);
        endcase
        description = $sformatf("%s interval %.4f ns, clk at %.3f ns, selq %b qrise %b mode %b%b",
                                kind.name(), interval, clk_at, selq, qrise, mode1, mode0);

        // The other Q source and the idle path carry decoy edges
        other_q_at = q_at + 0.7;
        fork
            if (kind != NO_CLK) begin
                #(clk_at) clk = 1'b1;
                #(kind == SECOND_EDGE ? 1.25 : 3.0) clk = 1'b0;
                if (kind == SECOND_EDGE)
                    repeat (8) begin
                        #1.25 clk = 1'b1;
                        #1.25 clk = 1'b0;
                    end
            end
            if (kind != NO_Q && !characterise) begin
                #(q_at) if (selq) q2 = qrise; else q1 = qrise;
            end
            if (!characterise) begin
                #(other_q_at) if (selq) q1 = qrise; else q2 = qrise;
            end
            if (characterise) begin
                // clk and q carry another interval, which the mode must ignore
                #(clk_at) clk_off = 1'b1;
                #(kind == SLOPE ? SLOPE_DELAY : 0.0) clk_offd = qrise;
            end
            if (characterise) begin
                #(q_at + 0.4) if (selq) q2 = qrise; else q1 = qrise;
            end
            if (!characterise) begin
                #(clk_at + 0.5) clk_off = 1'b1;
                #0.3 clk_offd = qrise;
            end
        join_none
    endtask

    // Idle levels for the next frame, set in mid-frame while arm is low
    task automatic set_up_frame(input frame_kind kind, input bit select, input bit rising);
        selq = select;
        qrise = rising;
        {mode1, mode0} = kind == OFFSET ? 2'b01 : kind == SLOPE ? 2'b10 : 2'b00;
        q1 = !rising;
        q2 = !rising;
        clk = 1'b0;
        clk_off = 1'b0;
        clk_offd = !rising;
    endtask

    function automatic frame_kind kind_of(input int armed);
        frame_kind special [10] = '{NO_CLK, NO_Q, Q_BEFORE_CLK, SECOND_EDGE, EARLY_CLK,
                                    LATE_CLOSED, LATE_OPEN, CLK_AFTER_ARM, OFFSET, SLOPE};
        // Every special case comes early, then again every 13 frames
        if (armed >= 1 && armed <= 10) return special[armed - 1];
        if (armed % 13 == 0) return special[(armed / 13) % 10];
        return NORMAL;
    endfunction

    // Frame table checks at every rising edge
    int armed_frames = 0;
    int frame_count = 0;
    frame_kind next_kind;

    always @(posedge cclk) begin
        if (!in_reset) edges++;
        #0.001;
        if (in_reset || edges < 2) begin
            checks++;
            if (arm !== 1'b0 || valid !== 1'b0)
                fail($sformatf("arm %b valid %b before the synchroniser released", arm, valid));
        end else begin
            frame = (edges - 2) / 16 + 1;
            cycle = (edges - 2) % 16;

            checks++;
            if (arm !== (frame >= 2 && cycle == 0))
                fail($sformatf("arm %b in frame %0d cycle %0d", arm, frame, cycle));
            checks++;
            if (valid !== (frame >= 3 && cycle == 1))
                fail($sformatf("valid %b in frame %0d cycle %0d", valid, frame, cycle));

            if (valid === 1'b1) begin
                valid_count++;
                checks++;
                if (expected.size() == 0)
                    fail("valid with no armed frame behind it");
                else begin
                    int want;
                    string what;
                    want = expected.pop_front();
                    what = described.pop_front();
                    if (code !== 10'(want))
                        fail($sformatf("code %0d, expected %0d, %s", code, want, what));
                end
                held_code = code;
            end else if (frame >= 3) begin
                checks++;
                if (code !== held_code)
                    fail($sformatf("code moved from %0d to %0d in cycle %0d", held_code, code, cycle));
            end

            // Stimulus
            if (cycle == 8) begin
                next_kind = kind_of(armed_frames + 1);
                set_up_frame(next_kind, armed_frames % 7 == 3, armed_frames % 5 != 2);
            end
            if (frame >= 2 && cycle == 0) begin
                int want;
                string what;
                armed_frames++;
                frame_count++;
                drive_frame(next_kind, uniform(0.0, 2.0), want, what);
                expected.push_back(want);
                described.push_back(what);
            end
        end
    end

    initial begin
        int valid_expected;
        int lost;

        // rst_n starts unknown and falls at 1 ns
        #1 rst_n = 1'b0;
        set_up_frame(NORMAL, 1'b0, 1'b0);
        #(RESET_TIME) rst_n = 1'b1;
        #1 in_reset = 1'b0;

        // Reset in mid-frame, in cycle 8 of an armed frame
        wait (armed_frames == RESET_FRAME && cycle == 8);
        #10;
        rst_n = 1'b0;
        in_reset = 1'b1;
        #1;
        checks++;
        if (arm !== 1'b0 || valid !== 1'b0 || code !== 10'd0)
            fail($sformatf("arm %b valid %b code %0d right after rst_n fell", arm, valid, code));
        // The interrupted frame never gives a code
        lost = expected.size();
        expected.delete();
        described.delete();
        held_code = 10'd0;
        #(RESET_TIME) rst_n = 1'b1;
        edges = 0;
        #1 in_reset = 1'b0;

        wait (frame_count == FRAMES);
        repeat (40) @(posedge cclk);
        #1;

        // Every armed frame gives one code, but those lost to the reset and the last
        valid_expected = frame_count - lost - expected.size();
        checks++;
        if (valid_count != valid_expected)
            fail($sformatf("%0d valid pulses, expected %0d", valid_count, valid_expected));

        $display("frames = %0d", frame_count);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
