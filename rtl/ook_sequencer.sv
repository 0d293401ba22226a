`timescale 1ps / 1ps

module ook_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [7:0] data,
    output logic       trig,
    output logic       busy
);

    logic [6:0] pending;
    logic [2:0] remaining;
    logic       accept;
    logic       bit_now;
    logic       toggle_rise;
    logic       toggle_fall;

    // bit 7 goes out on the edge that samples load, so busy covers exactly the eight bit periods
    // pending is empty whenever busy is low or the last bit has gone
    assign accept  = load && !busy;
    assign bit_now = accept ? data[7] : pending[6];

    // shift register and bit count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending   <= 7'd0;
            remaining <= 3'd0;
            busy      <= 1'b0;
        end else if (accept) begin
            pending   <= data[6:0];
            remaining <= 3'd7;
            busy      <= 1'b1;
        end else if (busy) begin
            pending   <= {pending[5:0], 1'b0};
            if (remaining == 3'd0)
                busy <= 1'b0;
            else
                remaining <= remaining - 3'd1;
        end
    end

    // pulse edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            toggle_rise <= 1'b0;
        else if (bit_now)
            toggle_rise <= !toggle_rise;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            toggle_fall <= 1'b0;
        else
            toggle_fall <= toggle_rise;
    end

    // high from the rising edge of a one to the falling edge after it
    assign trig = toggle_rise ^ toggle_fall;

endmodule
