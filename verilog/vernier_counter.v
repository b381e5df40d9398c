// Lap counter, encoder and overflow latch of the Vernier converter
`timescale 1ps/1ps

module vernier_counter #(
    // STOP reaches the latch this long after launch (start_lap path plus 0.5 ns)
    parameter STOP_DELAY = 700
) (
    input  wire       enable,
    input  wire       stop,
    input  wire       start_lap,
    input  wire       lap,
    input  wire       lap_mid,
    input  wire [7:0] arb,
    output wire [7:0] code,
    output wire       overflow,
    output wire       done
);

    reg  [5:0] count;
    reg  [5:0] count_mid;
    reg  [5:0] laps;
    reg  [2:0] tap;
    reg        hit;
    reg        latched;
    wire       stop_late;
    wire       decided;

    // Count every lap transition
    always @(posedge lap or negedge lap or negedge enable)
        if (!enable)
            count <= 6'd0;
        else if (count != 6'd63)
            count <= count + 6'd1;

    // Sample the count at tap 3
    always @(posedge lap_mid or negedge lap_mid or negedge enable)
        if (!enable)
            count_mid <= 6'd0;
        else
            count_mid <= count;

    // Encode the deciding tap from arb itself. A wire would race the hit
    // edge that it is sampled on.
    function [2:0] encode;
        input [7:0] word;
        encode = word[0] ? 3'd0 : word[1] ? 3'd1 : word[2] ? 3'd2 : word[3] ? 3'd3 :
                 word[4] ? 3'd4 : word[5] ? 3'd5 : word[6] ? 3'd6 : 3'd7;
    endfunction

    assign decided = |arb;

    // Register the first decision only. A cell 7 hit settles after the tap-7
    // transition that ends its lap, so cells 4 to 7 take the count sampled at tap 3.
    always @(posedge decided or negedge enable)
        if (!enable) begin
            hit  <= 1'b0;
            tap  <= 3'd0;
            laps <= 6'd0;
        end else if (!hit && !latched) begin
            hit  <= 1'b1;
            tap  <= encode(arb);
            laps <= encode(arb) >= 3'd4 ? count_mid : count;
        end

    // Delay the STOP that disarms the latch. Without the delay a STOP just
    // after one START lap launches before start_lap arrives, and the arbiter
    // at tap 0 reads START's second edge as STOP first.
    assign #(STOP_DELAY) stop_late = stop;

    // Set the latch when START laps first
    always @(posedge start_lap or negedge enable)
        if (!enable)
            latched <= 1'b0;
        else if (!stop_late)
            latched <= 1'b1;

    // Flag overflow before a hit from the tap-3 sample. The live count
    // reaches 32 up to 300 ps before the hit of code 255 settles.
    assign overflow = latched | (hit ? laps[5] : count_mid[5]);
    assign code = overflow ? 8'd255 : {laps[4:0], tap};
    assign done = hit | overflow;

endmodule
