`timescale 1ns/1ps

module seq_reset_tb;

    localparam realtime CLK_HALF = 20.0;

    logic clk = 1'b0;
    logic en;
    logic rst_n;
    logic agood = 1'b0;
    logic qsign = 1'b0;
    logic range = 1'b0;
    logic ana_en, kick, range_q, ready, timeout;
    logic [4:0] outputs;

    assign outputs = {ana_en, kick, range_q, ready, timeout};

    qosc_seq dut (.*);

    int errors = 0;
    int unknowns = 0;
    bit clock_running = 1'b1;
    bit watching = 1'b0;
    realtime qsign_half = 0;

    // clock, stoppable at either level
    always begin
        #(CLK_HALF);
        if (clock_running)
            clk = ~clk;
    end

    // qsign square wave, asynchronous to clk
    always begin
        wait (qsign_half > 0);
        #(qsign_half);
        if (qsign_half > 0)
            qsign = ~qsign;
    end

    // event times in clk cycles
    int cycle = 0;
    int enable_cycle, ana_en_cycle, kick_rise_cycle, kick_fall_cycle, ready_cycle, timeout_cycle;

    always @(posedge clk) cycle++;
    always @(posedge ana_en) ana_en_cycle = cycle;
    always @(posedge kick) kick_rise_cycle = cycle;
    always @(negedge kick) kick_fall_cycle = cycle;
    always @(posedge ready) ready_cycle = cycle;
    always @(posedge timeout) timeout_cycle = cycle;

    // unknown outputs after reset
    always @(outputs) begin
        if (watching && $isunknown(outputs)) begin
            unknowns++;
            fail("monitor", $sformatf("unknown output %b", outputs));
        end
    end

    // gated clock edges while powered down
    int gated_edges = 0;
    always @(posedge dut.gated_clk) if (!en) gated_edges++;

    function automatic void fail(string name, string message);
        errors++;
        $display("FAIL %s at %0t: %s", name, $realtime, message);
    endfunction

    task automatic expect_all_low(string name);
        if ($isunknown(outputs)) begin
            unknowns++;
            fail(name, $sformatf("unknown output %b", outputs));
        end else if (outputs != 5'b0) begin
            fail(name, $sformatf("outputs %b, all low expected", outputs));
        end
    endtask

    task automatic expect_in(string name, string what, int value, int low, int high);
        if (value < low || value > high)
            fail(name, $sformatf("%s %0d cycles, expected %0d to %0d", what, value, low, high));
    endtask

    task automatic power_down;
        @(negedge clk);
        en = 1'b0;
        rst_n = 1'b0;
        agood = 1'b0;
        qsign_half = 0;
        qsign = 1'b0;
        #1;
        expect_all_low("power down");
        repeat (4) @(posedge clk);
    endtask

    task automatic power_up(logic range_value);
        @(negedge clk);
        range = range_value;
        en = 1'b1;
        rst_n = 1'b1;
        enable_cycle = cycle;
        ana_en_cycle = -1;
        kick_rise_cycle = -1;
        kick_fall_cycle = -1;
        ready_cycle = -1;
        timeout_cycle = -1;
    endtask

    // cycles are counted from the release of the reset synchroniser, two clk edges after EN
    function automatic int since_release(int at);
        return at < 0 ? -1 : at - (enable_cycle + 2);
    endfunction

    task automatic wait_kick_over;
        wait (kick_fall_cycle >= 0);
        @(negedge clk);
    endtask

    task automatic qsign_edges(int count);
        repeat (count) begin
            @(negedge clk);
            qsign = 1'b1;
            repeat (2) @(negedge clk);
            qsign = 1'b0;
            repeat (2) @(negedge clk);
        end
    endtask

    int agood_cycle;
    int saw_ready;

    initial begin
        // power-on reset with the clock running; EN and RST_N start unknown
        $timeformat(-9, 1, " ns", 0);
        #1;
        en = 1'b0;
        rst_n = 1'b0;
        watching = 1'b1;
        #2;
        expect_all_low("power-on reset");
        repeat (3) @(posedge clk);
        gated_edges = 0;
        repeat (20) @(posedge clk);
        expect_all_low("power-on reset, clock running");
        if (gated_edges != 0)
            fail("power-on reset", $sformatf("%0d gated clock edges while EN is low", gated_edges));

        // normal sequence
        power_up(1'b1);
        wait (ana_en === 1'b1);
        @(negedge clk);
        range = 1'b0;
        wait_kick_over;
        expect_in("sequence", "release to ana_en", since_release(ana_en_cycle), 1, 1);
        expect_in("sequence", "ana_en to kick", kick_rise_cycle - ana_en_cycle, 16, 16);
        expect_in("sequence", "kick width", kick_fall_cycle - kick_rise_cycle, 4, 4);
        if (range_q !== 1'b1)
            fail("range", "range_q lost the range latched at enable");
        qsign_half = 61.0;
        repeat (10) @(negedge clk);
        agood = 1'b1;
        agood_cycle = cycle;
        wait (ready === 1'b1 || cycle > agood_cycle + 100);
        #1;
        expect_in("ready", "agood to ready", ready_cycle < 0 ? -1 : ready_cycle - agood_cycle, 32, 35);
        repeat (600) @(negedge clk);
        agood = 1'b0;
        qsign_half = 0;
        repeat (10) @(negedge clk);
        if (ready !== 1'b1)
            fail("ready", "ready fell before reset");
        if (timeout !== 1'b0)
            fail("timeout", "timeout rose after ready");
        if (range_q !== 1'b1)
            fail("range", "range_q changed while enabled");

        // range latched low, power down with the clock running
        power_down;
        gated_edges = 0;
        repeat (10) @(posedge clk);
        expect_all_low("power down, clock running");
        if (gated_edges != 0)
            fail("power down", $sformatf("%0d gated clock edges while EN is low", gated_edges));
        power_up(1'b0);
        wait (ana_en === 1'b1);
        @(negedge clk);
        range = 1'b1;
        wait_kick_over;
        if (range_q !== 1'b0)
            fail("range", "range_q is not the range at enable");

        // dead loop: agood held, no qsign edge
        agood = 1'b1;
        wait (timeout === 1'b1 || cycle > enable_cycle + 600);
        #1;
        expect_in("timeout", "enable to timeout", timeout_cycle - enable_cycle, 512, 512);
        if (ready !== 1'b0)
            fail("no qsign edge", "ready rose");
        qsign_half = 61.0;
        repeat (100) @(negedge clk);
        if (timeout !== 1'b1)
            fail("timeout", "timeout is not sticky");

        // one qsign edge only
        power_down;
        power_up(1'b0);
        wait_kick_over;
        agood = 1'b1;
        repeat (4) @(negedge clk);
        qsign = 1'b1;
        wait (timeout === 1'b1 || cycle > enable_cycle + 600);
        #1;
        if (ready !== 1'b0)
            fail("one qsign edge", "ready rose");
        if (timeout !== 1'b1)
            fail("one qsign edge", "no timeout");

        // qsign edges before agood do not count
        power_down;
        power_up(1'b0);
        wait_kick_over;
        qsign_edges(6);
        agood = 1'b1;
        repeat (200) @(negedge clk);
        if (ready !== 1'b0)
            fail("edges before agood", "ready rose");

        // qsign edges during kick do not count
        power_down;
        power_up(1'b0);
        agood = 1'b1;
        qsign_half = 45.0;
        wait (kick_fall_cycle >= 0);
        qsign_half = 0;
        qsign = 1'b0;
        repeat (200) @(negedge clk);
        if (ready !== 1'b0)
            fail("edges during kick", "ready rose");

        // agood high through kick: the hold starts when kick ends
        power_down;
        power_up(1'b0);
        agood = 1'b1;
        qsign_half = 45.0;
        wait (ready === 1'b1 || cycle > enable_cycle + 200);
        #1;
        expect_in("agood during kick", "kick end to ready", ready_cycle < 0 ? -1 : ready_cycle - kick_fall_cycle, 32, 35);

        // agood chatter restarts the hold and the edge count
        power_down;
        power_up(1'b0);
        wait_kick_over;
        qsign_half = 61.0;
        agood = 1'b1;
        repeat (20) @(negedge clk);
        agood = 1'b0;
        repeat (3) @(negedge clk);
        agood = 1'b1;
        agood_cycle = cycle;
        wait (ready === 1'b1 || cycle > agood_cycle + 100);
        #1;
        expect_in("agood chatter", "agood return to ready", ready_cycle < 0 ? -1 : ready_cycle - agood_cycle, 32, 35);
        power_down;
        power_up(1'b0);
        wait_kick_over;
        agood = 1'b1;
        qsign_edges(3);
        agood = 1'b0;
        repeat (3) @(negedge clk);
        agood = 1'b1;
        repeat (200) @(negedge clk);
        if (ready !== 1'b0)
            fail("agood chatter", "edges before agood fell were kept");

        // slow loop: the second qsign edge comes long after the hold
        power_down;
        power_up(1'b0);
        wait_kick_over;
        agood = 1'b1;
        qsign_edges(1);
        repeat (60) @(negedge clk);
        if (ready !== 1'b0)
            fail("slow loop", "ready rose after one edge");
        qsign_edges(1);
        repeat (4) @(negedge clk);
        if (ready !== 1'b1)
            fail("slow loop", "ready did not rise on the second edge");

        // clock stopped high before EN falls
        @(posedge clk);
        clock_running = 1'b0;
        #5;
        en = 1'b0;
        #1;
        expect_all_low("clock stopped high");
        #200;
        expect_all_low("clock stopped high");
        clock_running = 1'b1;
        rst_n = 1'b0;
        agood = 1'b0;
        qsign_half = 0;
        qsign = 1'b0;
        repeat (4) @(posedge clk);
        expect_all_low("clock stopped high, restarted");

        // clock stopped low before EN falls
        power_up(1'b1);
        wait_kick_over;
        @(negedge clk);
        clock_running = 1'b0;
        #5;
        en = 1'b0;
        #1;
        expect_all_low("clock stopped low");
        #200;
        expect_all_low("clock stopped low");
        clock_running = 1'b1;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);

        // RST_N alone
        power_up(1'b1);
        wait_kick_over;
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_all_low("rst_n low");
        repeat (10) @(posedge clk);
        expect_all_low("rst_n low, clock running");
        @(negedge clk);
        enable_cycle = cycle;
        ana_en_cycle = -1;
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        expect_in("rst_n release", "release to ana_en", since_release(ana_en_cycle), 1, 1);

        power_down;
        $display("seq_reset_tb: %0d unknown outputs after reset", unknowns);
        $display("seq_reset_tb: %0d errors", errors);
        $finish(0);
    end

    // watchdog
    initial begin
        #1ms;
        fail("watchdog", "bench did not finish");
        $display("seq_reset_tb: %0d errors", errors);
        $finish(0);
    end

endmodule
