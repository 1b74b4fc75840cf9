// Self-checking testbench of wake_seq against its timing reference.
`timescale 1ns / 1ps

module wake_seq_tb;

    localparam int  BOOST_CYCLES = 2;
    localparam int  READY_CYCLES = 83;
    localparam real PERIOD       = 30517.578125;  // 32.768 kHz
    localparam real READY_LIMIT  = 4.0e6;         // ns from en

    logic clk = 1'b0;
    logic en;
    logic rst_n;

    logic pd_b, boost, ready;
    logic model_pd_b, model_boost, model_ready;

    int  failures = 0;
    int  checks = 0;
    real release_time = 0.0;
    real boost_start = 0.0;
    real ready_min = 1.0e12;
    real ready_max = 0.0;

    wake_seq #(.BOOST_CYCLES(BOOST_CYCLES), .READY_CYCLES(READY_CYCLES)) dut (
        .clk(clk), .en(en), .rst_n(rst_n),
        .pd_b(pd_b), .boost(boost), .ready(ready)
    );

    wake_seq_model #(.BOOST_CYCLES(BOOST_CYCLES), .READY_CYCLES(READY_CYCLES)) model (
        .clk(clk), .en(en), .rst_n(rst_n),
        .pd_b(model_pd_b), .boost(model_boost), .ready(model_ready)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // CHECKS

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s (en=%b rst_n=%b pd_b=%b/%b boost=%b/%b ready=%b/%b)",
                 $realtime, what, en, rst_n, pd_b, model_pd_b, boost, model_boost, ready, model_ready);
    endtask

    task automatic compare();
        checks++;
        if (pd_b !== model_pd_b)   fail("pd_b differs from the reference");
        if (boost !== model_boost) fail("boost differs from the reference");
        if (ready !== model_ready) fail("ready differs from the reference");
    endtask

    always @(negedge clk) begin
        #1;
        compare();
    end

    always @(posedge en or posedge rst_n) begin
        if (en && rst_n)
            release_time = $realtime;
    end

    real pd_b_delay, boost_width, ready_delay;

    always @(posedge pd_b) begin
        pd_b_delay = $realtime - release_time;
        if (pd_b_delay <= PERIOD || pd_b_delay > 2.0 * PERIOD + 1.0)
            fail($sformatf("pd_b came %0.1f ns after the release", pd_b_delay));
        if (!boost)
            fail("pd_b rose without boost");
    end

    always @(posedge boost)
        boost_start = $realtime;

    always @(negedge boost) begin
        boost_width = $realtime - boost_start;
        if (en && rst_n && (boost_width < BOOST_CYCLES * PERIOD - 1.0 || boost_width > BOOST_CYCLES * PERIOD + 1.0))
            fail($sformatf("boost lasted %0.1f ns", boost_width));
    end

    always @(posedge ready) begin
        ready_delay = $realtime - release_time;
        if (ready_delay <= (READY_CYCLES - 1) * PERIOD || ready_delay > READY_CYCLES * PERIOD + 1.0)
            fail($sformatf("ready came %0.1f ns after the release", ready_delay));
        if (ready_delay > READY_LIMIT)
            fail($sformatf("ready came %0.1f ns after en, over 4 ms", ready_delay));
        if (ready_delay < ready_min) ready_min = ready_delay;
        if (ready_delay > ready_max) ready_max = ready_delay;
    end

    // No flip-flop may see a clock edge while the sequencer is held clear.
    always @(posedge dut.gated_clk) begin
        if (!(en && rst_n))
            fail("gated clock rose in power-down");
    end

    // STIMULUS STEPS

    task automatic at_phase(input real phase);
        @(posedge clk);
        #(phase * PERIOD);
    endtask

    task automatic set_en(input logic value);
        en = value;
        #1;
        compare();
    endtask

    task automatic set_rst_n(input logic value);
        rst_n = value;
        #1;
        compare();
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_restart();
        int boost_seen;
        boost_seen = 0;
        repeat (4) begin
            @(negedge clk);
            #2;
            if (boost) boost_seen = 1;
        end
        if (!boost_seen)
            fail("no boost after a release");
    endtask

    task automatic en_pulse(input real width, input real phase);
        at_phase(phase);
        set_en(1'b0);
        #(width);
        set_en(1'b1);
        expect_restart();
    endtask

    task automatic rst_n_pulse(input real width, input real phase);
        at_phase(phase);
        set_rst_n(1'b0);
        #(width);
        set_rst_n(1'b1);
        expect_restart();
    endtask

    // CASES

    real phases[6] = '{0.02, 0.21, 0.47, 0.53, 0.78, 0.97};
    real widths[3] = '{5000.0, 20000.0, 40000.0};

    int pulses = 0;

    initial begin

        // Drive the inputs from x so that the asynchronous clear sees an edge.
        #10;
        en = 1'b0;
        rst_n = 1'b0;

        // normal wake
        wait_cycles(3);
        set_rst_n(1'b1);
        wait_cycles(2);
        at_phase(0.3);
        set_en(1'b1);
        wait_cycles(READY_CYCLES + 4);
        if (!ready) fail("not ready after a normal wake");

        // en low pulses when awake, in boost and while counting
        foreach (widths[w]) begin
            foreach (phases[p]) begin
                en_pulse(widths[w], phases[p]);
                wait_cycles(READY_CYCLES + 2);
                if (!ready) fail("not ready after an en pulse");
                pulses++;

                en_pulse(widths[w], phases[p]);
                en_pulse(widths[w], phases[(p + 3) % 6]);
                wait_cycles(10);
                en_pulse(widths[w], phases[(p + 1) % 6]);
                pulses += 3;
            end
        end

        // rst_n pulses
        foreach (widths[w]) begin
            foreach (phases[p]) begin
                wait_cycles(READY_CYCLES + 2);
                rst_n_pulse(widths[w], phases[p]);
                rst_n_pulse(widths[w], phases[(p + 2) % 6]);
                pulses += 2;
            end
        end

        // en low in the middle of boost
        foreach (phases[p]) begin
            at_phase(phases[p]);
            set_en(1'b0);
            wait_cycles(3);
            at_phase(0.4);
            set_en(1'b1);
            @(posedge boost);
            at_phase(phases[p]);
            if (!boost) fail("boost fell early");
            set_en(1'b0);
            #(20000.0);
            set_en(1'b1);
            expect_restart();
            wait_cycles(READY_CYCLES + 2);
            if (!ready) fail("not ready after en low in boost");
        end

        // ready time from en at every clock phase
        for (int p = 0; p < 32; p++) begin
            at_phase(0.1);
            set_en(1'b0);
            wait_cycles(2);
            at_phase((p + 0.5) / 32.0);
            set_en(1'b1);
            wait_cycles(READY_CYCLES + 2);
            if (!ready) fail($sformatf("not ready at phase %0d", p));
        end

        $display("checks = %0d", checks);
        $display("pulses = %0d", pulses);
        $display("ready_min_ms = %.4f", ready_min / 1.0e6);
        $display("ready_max_ms = %.4f", ready_max / 1.0e6);
        if (checks < 1000) fail("too few checks ran");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
