`timescale 1ns/1ps

`define SEQUENCER dut.sequencer

module seq_tb;

    localparam realtime CLK_HALF = 20.0;
    localparam real VCM = 0.8;
    localparam int BIAS_CYCLES = 16;
    localparam int KICK_CYCLES = 4;
    localparam int HOLD_CYCLES = 32;
    localparam int TIMEOUT_CYCLES = 512;

    // the agood synchroniser adds two or three cycles to the hold
    localparam int HOLD_LATEST = HOLD_CYCLES + 3;

    // longest wait for ready or timeout, past the timeout count
    localparam int WAIT_CYCLES = 600;
    localparam int LOG_CYCLES = 65536;

    real vdda = 3.3;
    real vddd = 1.2;
    real vc = 2.3;                                         // near the high range's 8 MHz setting at tt
    real vref = 0.5;
    logic en;
    logic rst_n;
    logic range = 1'b1;
    logic clk = 1'b0;
    real outi;
    real outq;
    logic ready;
    logic timeout;

    qosc_model dut (
        .vdda(vdda), .vddd(vddd), .vc(vc), .vref(vref),
        .en(en), .rst_n(rst_n), .range(range), .clk(clk),
        .outi(outi), .outq(outq), .ready(ready), .timeout(timeout)
    );

    real loop_gain;
    bit dead_loop;
    int failures = 0;

    function automatic void fail(string name, string message);
        failures++;
        $display("FAIL %s at %0t: %s", name, $realtime, message);
    endfunction

    // clock, stoppable at either level
    bit clock_running = 1'b1;

    always begin
        #(CLK_HALF);
        if (clock_running)
            clk = ~clk;
    end

    int cycle = 0;

    always @(posedge clk) cycle++;

    // sequencer ports inside the model
    logic ana_en, kick, range_q, agood, qsign;

    assign ana_en = `SEQUENCER.ana_en;
    assign kick = `SEQUENCER.kick;
    assign range_q = `SEQUENCER.range_q;
    assign agood = `SEQUENCER.agood;
    assign qsign = `SEQUENCER.qsign;

    int qsign_rises = 0;
    int agood_falls = 0;

    always @(posedge qsign) qsign_rises++;
    always @(negedge agood) agood_falls++;

    // events in clock cycles, sampled at the falling edge
    int enable_cycle, ana_en_rise, kick_rise, kick_fall, agood_rise, ready_rise, timeout_rise;
    bit agood_log [0:LOG_CYCLES-1];
    int qsign_log [0:LOG_CYCLES-1];
    logic ana_en_was = 1'b0, kick_was = 1'b0, ready_was = 1'b0, timeout_was = 1'b0;

    task automatic start_sequence;
        enable_cycle = cycle;
        ana_en_rise = -1;
        kick_rise = -1;
        kick_fall = -1;
        agood_rise = -1;
        ready_rise = -1;
        timeout_rise = -1;
    endtask

    // agood's last rise is taken as it happens, so that a glitch between samples restarts the hold
    always @(posedge agood) agood_rise = cycle;

    always @(negedge clk) begin
        if (cycle < LOG_CYCLES) begin
            agood_log[cycle] = agood === 1'b1;
            qsign_log[cycle] = qsign_rises;
        end
        if (ana_en === 1'b1 && ana_en_was !== 1'b1)
            ana_en_rise = cycle;
        if (kick === 1'b1 && kick_was !== 1'b1)
            kick_rise = cycle;
        if (kick !== 1'b1 && kick_was === 1'b1)
            kick_fall = cycle;
        if (ready === 1'b1 && ready_was !== 1'b1) begin
            ready_rise = cycle;
            check_ready(cycle);
        end
        if (timeout === 1'b1 && timeout_was !== 1'b1)
            timeout_rise = cycle;
        ana_en_was = ana_en;
        kick_was = kick;
        ready_was = ready;
        timeout_was = timeout;
    end

    // ready needs agood held for the whole hold after kick, with two qsign edges in it
    function automatic void check_ready(int at);
        int start;
        if (dead_loop) begin
            fail("dead loop", "ready rose");
            return;
        end
        if (kick_fall < 0 || at - HOLD_CYCLES < kick_fall)
            fail("ready after kick", $sformatf("ready %0d cycles after kick ended", at - kick_fall));
        for (int c = at - HOLD_CYCLES; c <= at - 3; c++) begin
            if (c < 0 || c >= LOG_CYCLES || !agood_log[c]) begin
                fail("ready hold", $sformatf("agood low %0d cycles before ready", at - c));
                break;
            end
        end
        if (at - HOLD_CYCLES - 3 < 0 || qsign_log[at - 1] - qsign_log[at - HOLD_CYCLES - 3] < 2)
            fail("ready qsign edges", "fewer than two qsign rising edges in the hold");
        start = kick_fall > agood_rise ? kick_fall : agood_rise;
        if (at - start > HOLD_LATEST)
            fail("ready late", $sformatf("ready %0d cycles after the hold began", at - start));
    endfunction

    // ready and timeout stay set until EN or RST_N falls, and nothing is unknown after reset
    bit watching = 1'b0;
    bit timeout_expected = 1'b0;

    always @(negedge ready) if (en === 1'b1 && rst_n === 1'b1) fail("ready held", "ready fell while enabled");
    always @(negedge timeout) if (en === 1'b1 && rst_n === 1'b1) fail("timeout held", "timeout fell while enabled");
    always @(posedge timeout) if (!timeout_expected) fail("no timeout", "timeout rose on a running loop");

    logic [4:0] observed;

    assign observed = {ready, timeout, ana_en, kick, range_q};

    always @(observed) begin
        if (watching && $isunknown(observed))
            fail("unknown output", $sformatf("ready, timeout, ana_en, kick, range_q %b", observed));
    end

    // rising crossings of outq through vcm
    bit counting = 1'b0;
    int crossings;
    realtime first_crossing, last_crossing;
    real outq_was = 0.0;

    always @(outq) begin
        if (counting && outq_was < VCM && outq >= VCM) begin
            if (crossings == 0)
                first_crossing = $realtime;
            last_crossing = $realtime;
            crossings++;
        end
        outq_was = outq;
    end

    task automatic count_crossings(realtime duration);
        crossings = 0;
        counting = 1'b1;
        #(duration);
        counting = 1'b0;
    endtask

    task automatic measure_frequency(string name, output real frequency);
        count_crossings(2000.0);
        if (crossings < 3) begin
            fail(name, $sformatf("%0d crossings of outq in 2 us, no oscillation", crossings));
            frequency = 0.0;
        end else begin
            frequency = (crossings - 1) / (last_crossing - first_crossing) * 1e9;
        end
    endtask

    task automatic expect_off(string name);
        if (ready !== 1'b0 || timeout !== 1'b0 || ana_en !== 1'b0 || kick !== 1'b0)
            fail(name, $sformatf("ready %b timeout %b ana_en %b kick %b, all low expected",
                ready, timeout, ana_en, kick));
    endtask

    // stimulus, applied just after a falling clock edge
    task automatic enable(logic range_value);
        @(negedge clk);
        #1;
        range = range_value;
        en = 1'b1;
        rst_n = 1'b1;
        start_sequence;
    endtask

    task automatic disable_now(string name);
        @(negedge clk);
        #1;
        en = 1'b0;
        #1;
        expect_off(name);
    endtask

    task automatic wait_ready_or_timeout;
        for (int k = 0; k < WAIT_CYCLES && ready !== 1'b1 && timeout !== 1'b1; k++)
            @(negedge clk);
        @(negedge clk);
        #1;
    endtask

    task automatic expect_in(string name, string what, int value, int low, int high);
        if (value < low || value > high)
            fail(name, $sformatf("%s %0d cycles, expected %0d to %0d", what, value, low, high));
    endtask

    // ana_en, the bias wait and kick, counted from EN (or RST_N) rising
    task automatic check_start(string name);
        if (ana_en_rise < 0 || kick_rise < 0 || kick_fall < 0) begin
            fail(name, $sformatf("sequence incomplete: ana_en at %0d, kick at %0d to %0d",
                ana_en_rise, kick_rise, kick_fall));
            return;
        end
        expect_in(name, "enable to ana_en", ana_en_rise - enable_cycle, 1, 3);
        expect_in(name, "ana_en to kick", kick_rise - ana_en_rise, BIAS_CYCLES, BIAS_CYCLES);
        expect_in(name, "kick width", kick_fall - kick_rise, KICK_CYCLES, KICK_CYCLES);
    endtask

    task automatic normal_start(string name, logic range_value);
        wait_ready_or_timeout;
        check_start(name);
        if (ready !== 1'b1)
            fail(name, $sformatf("no ready within %0d cycles of enable", WAIT_CYCLES));
        else
            $display("seq_tb: %s, ready %0d cycles after enable", name, ready_rise - enable_cycle);
        if (range_q !== range_value)
            fail(name, $sformatf("range_q %b, range at enable %b", range_q, range_value));
    endtask

    // analog powered down: outq stops crossing vcm
    task automatic expect_quiet(string name);
        #1000;
        count_crossings(2000.0);
        if (crossings > 1)
            fail(name, $sformatf("outq crossed vcm %0d times 1 to 3 us after EN fell", crossings));
        if (ana_en !== 1'b0)
            fail(name, "ana_en high after EN fell");
    endtask

    real high_frequency, held_frequency, low_frequency;

    task automatic running_loop;
        // normal start in the high range
        enable(1'b1);
        normal_start("normal start", 1'b1);
        measure_frequency("normal start", high_frequency);

        // range changed while enabled
        @(negedge clk);
        #1;
        range = 1'b0;
        repeat (50) @(negedge clk);
        if (range_q !== 1'b1)
            fail("range held", "range_q followed range while enabled");
        measure_frequency("range held", held_frequency);
        if (high_frequency > 0 && (held_frequency > 1.02 * high_frequency || held_frequency < 0.98 * high_frequency))
            fail("range held", $sformatf("frequency moved from %.3f to %.3f MHz", high_frequency / 1e6, held_frequency / 1e6));

        // ready holds while agood drops after a step of vref
        agood_falls = 0;
        vref = 0.4;
        #1000;
        vref = 0.5;
        #2000;
        if (agood_falls == 0)
            fail("ready held", "agood did not fall after a 20% vref step, so the hold of ready was not tried");
        if (ready !== 1'b1)
            fail("ready held", "ready low after the vref step");

        // the new range takes effect at the next enable
        disable_now("power down");
        repeat (50) @(negedge clk);
        enable(1'b0);
        normal_start("low range start", 1'b0);
        measure_frequency("low range start", low_frequency);
        if (high_frequency > 0 && (low_frequency < 0.15 * high_frequency || low_frequency > 0.4 * high_frequency))
            fail("low range start", $sformatf("%.3f MHz in the low range against %.3f MHz in the high range",
                low_frequency / 1e6, high_frequency / 1e6));
        $display("seq_tb: outq at %.3f MHz (high range), %.3f MHz (low range), model", high_frequency / 1e6,
            low_frequency / 1e6);

        // EN toggled while the bias settles, then during kick
        disable_now("power down");
        repeat (50) @(negedge clk);
        enable(1'b1);
        repeat (5) @(negedge clk);
        disable_now("en toggled in bias wait");
        if (kick_rise >= 0)
            fail("en toggled in bias wait", "kick rose");
        repeat (3) @(negedge clk);
        expect_off("en toggled in bias wait");
        enable(1'b1);
        normal_start("en toggled in bias wait", 1'b1);

        disable_now("power down");
        repeat (50) @(negedge clk);
        enable(1'b1);
        for (int k = 0; k < 20 && kick !== 1'b1; k++)
            @(negedge clk);
        if (kick !== 1'b1)
            fail("en toggled in kick", "kick did not rise");
        @(negedge clk);
        disable_now("en toggled in kick");
        repeat (3) @(negedge clk);
        expect_off("en toggled in kick");
        enable(1'b1);
        normal_start("en toggled in kick", 1'b1);

        // RST_N alone restarts the sequence
        @(negedge clk);
        #1;
        rst_n = 1'b0;
        #1;
        expect_off("rst_n");
        repeat (10) @(negedge clk);
        expect_off("rst_n");
        #1;
        rst_n = 1'b1;
        start_sequence;
        normal_start("rst_n release", 1'b1);

        // clock stopped high before EN falls
        @(posedge clk);
        #5;
        clock_running = 1'b0;
        #10;
        en = 1'b0;
        #1;
        expect_off("clock stopped high");
        expect_quiet("clock stopped high");
        expect_off("clock stopped high");
        clock_running = 1'b1;

        // clock stopped low before EN falls
        enable(1'b1);
        normal_start("restart after clock stop", 1'b1);
        @(negedge clk);
        #5;
        clock_running = 1'b0;
        #10;
        en = 1'b0;
        #1;
        expect_off("clock stopped low");
        expect_quiet("clock stopped low");
        expect_off("clock stopped low");
        clock_running = 1'b1;
    endtask

    task automatic expect_timeout(string name);
        wait_ready_or_timeout;
        if (timeout !== 1'b1)
            fail(name, $sformatf("no timeout within %0d cycles", WAIT_CYCLES));
        else
            expect_in(name, "enable to timeout", timeout_rise - enable_cycle, TIMEOUT_CYCLES, TIMEOUT_CYCLES);
        repeat (100) @(negedge clk);
        if (timeout !== 1'b1)
            fail(name, "timeout did not stay set");
        if (ready !== 1'b0)
            fail(name, "ready high on a dead loop");
    endtask

    task automatic stopped_loop;
        // a loop that never oscillates ends in timeout with ready low
        enable(1'b1);
        expect_timeout("dead loop");
        check_start("dead loop");

        // RST_N clears timeout and starts the count again
        @(negedge clk);
        #1;
        rst_n = 1'b0;
        #1;
        expect_off("dead loop rst_n");
        repeat (10) @(negedge clk);
        #1;
        rst_n = 1'b1;
        start_sequence;
        expect_timeout("dead loop rst_n release");
        check_start("dead loop rst_n release");

        disable_now("dead loop power down");
        expect_quiet("dead loop power down");

        // with vc at 0 V the loop holds its preset, and a slow rise of vref carries agood through
        // its window, so only the missing qsign edges keep ready low
        repeat (50) @(negedge clk);
        vc = 0.0;
        enable(1'b1);
        for (int k = 0; k < 20 && kick_fall < 0; k++)
            @(negedge clk);
        for (int k = 0; k < 300; k++) begin
            vref = 0.5 + 0.15 * k / 300.0;
            @(negedge clk);
        end
        if (agood_rise < 0 || agood_rise < kick_fall)
            fail("held preset", "agood did not rise after kick, so the qsign edge rule was not tried");
        expect_timeout("held preset");
        disable_now("held preset power down");
        vref = 0.5;
        vc = 2.3;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("loop_gain=%f", loop_gain))
            $fatal(1, "plusarg loop_gain missing");
        dead_loop = loop_gain == 0.0;
        timeout_expected = dead_loop;
        start_sequence;

        // power-on reset with the clock running; EN and RST_N start unknown
        #1;
        en = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        watching = 1'b1;
        repeat (10) @(negedge clk);
        expect_off("power-on reset");

        if (dead_loop)
            stopped_loop;
        else
            running_loop;

        $display("seq_tb: %0d failures", failures);
        $finish(0);
    end

    // watchdog in simulated time
    initial begin
        #1ms;
        fail("watchdog", "bench did not finish");
        $display("seq_tb: %0d failures", failures);
        $finish(0);
    end

endmodule
