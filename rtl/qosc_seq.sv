`timescale 1ns/1ps

module qosc_seq (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    input  logic agood,
    input  logic qsign,
    input  logic range,
    output logic ana_en,
    output logic kick,
    output logic range_q,
    output logic ready,
    output logic timeout
);

    localparam int KICK_START = 16;
    localparam int KICK_END = 20;
    localparam int HOLD_CYCLES = 32;
    // release comes two cycles after en, so this puts timeout 512 cycles after en
    localparam int TIMEOUT_CYCLES = 510;

    // clock gate: with en high the latch is open only while clk is low, so no pulse is shortened.
    // with en low it stays open, so a running clock does not toggle the latch while powered down.
    // its input holds low while clk is high until the latch has passed en, so en rising during a
    // high clock, which closes the latch as en reaches its input, cannot pass a runt pulse
    logic clock_enable;
    logic gated_clk;

    // en and a low clk, kept in a module of its own so that synthesis cannot fold clk into a gate
    // that toggles while en is low
    logic admit;

    qosc_seq_admit admit_gate (.clk, .en, .admit);

    always_latch begin
        if (!(clk && en))
            clock_enable = admit || (en && clock_enable);
    end

    assign gated_clk = clk & clock_enable;

    // reset synchroniser
    logic reset_async_n;
    logic [1:0] reset_sync;
    logic reset_n;

    assign reset_async_n = en & rst_n;

    always_ff @(posedge gated_clk or negedge reset_async_n) begin
        if (!reset_async_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input synchronisers
    logic [1:0] agood_sync;
    logic [2:0] qsign_sync;
    logic agood_s;
    logic qsign_rise;

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            agood_sync <= 2'b00;
            qsign_sync <= 3'b000;
        end else begin
            agood_sync <= {agood_sync[0], agood};
            qsign_sync <= {qsign_sync[1:0], qsign};
        end
    end

    assign agood_s = agood_sync[1];
    assign qsign_rise = qsign_sync[1] & ~qsign_sync[2];

    // cycles since release, held at the timeout count
    logic [$clog2(TIMEOUT_CYCLES)-1:0] elapsed;
    logic elapsed_full;
    logic kick_over;

    assign elapsed_full = elapsed == TIMEOUT_CYCLES - 1;
    assign kick_over = elapsed > KICK_END;

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            elapsed <= '0;
        else if (!elapsed_full && !ready)
            elapsed <= elapsed + 1'b1;
    end

    // enable, range and kick
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            ana_en <= 1'b0;
            range_q <= 1'b0;
            kick <= 1'b0;
        end else begin
            ana_en <= 1'b1;
            if (!ana_en)
                range_q <= range;
            kick <= elapsed >= KICK_START && elapsed < KICK_END;
        end
    end

    // amplitude hold and qsign edges since agood rose
    logic [$clog2(HOLD_CYCLES)-1:0] hold;
    logic [1:0] edges;
    logic counting;
    logic ready_next;

    assign counting = agood_s && kick_over;

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            hold <= '0;
            edges <= '0;
        end else if (!counting) begin
            hold <= '0;
            edges <= '0;
        end else begin
            if (hold != HOLD_CYCLES - 1)
                hold <= hold + 1'b1;
            if (qsign_rise && edges != 2'd2)
                edges <= edges + 1'b1;
        end
    end

    assign ready_next = ready || (counting && hold == HOLD_CYCLES - 1 && edges == 2'd2);

    // ready and timeout, both held until reset
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            ready <= 1'b0;
            timeout <= 1'b0;
        end else begin
            ready <= ready_next;
            timeout <= timeout || (elapsed_full && !ready_next);
        end
    end

endmodule

(* keep_hierarchy *)
module qosc_seq_admit (
    input  logic clk,
    input  logic en,
    output logic admit
);

    assign admit = en && !clk;

endmodule
