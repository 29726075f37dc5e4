`timescale 1ns/1ps

module seq_burst_tb;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic rst_n = 1'b1;
    logic agood = 1'b0;
    logic qsign = 1'b0;
    logic range = 1'b1;
    logic ana_en, kick, range_q, ready, timeout;

    qosc_seq dut (.*);

    // en rises again this far into a clk period, whose high phase is its first 20 ns
    real phase = 7.0;
    int errors = 0;
    int edges = 0;
    int burst = 0;
    int rise_edge;

    initial begin
        #13;
        forever begin
            clk = 1'b1;
            #20;
            clk = 1'b0;
            #20;
        end
    end

    // first burst from 600 ns, en low at 5000 ns, second burst from the first period start after
    // 6480 ns plus the phase
    initial begin
        void'($value$plusargs("phase=%f", phase));
        #600 en = 1'b1;
        #4400 en = 1'b0;
        #(1493.0 + phase) en = 1'b1;
        #2000 $display("seq_burst: phase %0.1f ns, %0d errors", phase, errors);
        $finish;
    end

    // the rtl's kick: on the 19th rising clk edge after en rises, for 4 cycles
    always @(posedge en) begin
        edges = 0;
        burst++;
    end

    always @(posedge clk) begin
        if (en) begin
            edges++;
            #1;
            if (kick && edges < 19) begin
                $display("seq_burst: burst %0d, kick high at edge %0d, %0t", burst, edges, $time);
                errors++;
            end
            if (edges == 19 && !kick) begin
                $display("seq_burst: burst %0d, kick low at edge 19, %0t", burst, $time);
                errors++;
            end
            if (edges > 19 && edges < 23 && !kick) begin
                $display("seq_burst: burst %0d, kick ended at edge %0d, %0t", burst, edges, $time);
                errors++;
            end
            if (edges >= 23 && kick) begin
                $display("seq_burst: burst %0d, kick still high at edge %0d, %0t", burst, edges, $time);
                errors++;
            end
        end
    end

endmodule
