`timescale 1ps / 1ps

module ook_sequencer_reset_tb;

    localparam int PERIOD = 10000;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       load = 1'bx;
    logic [7:0] data = 8'hxx;
    logic       trig;
    logic       busy;
    logic       clock_on = 1'b0;

    int    unknown_outputs = 0;
    int    failures = 0;
    string step;

    ook_sequencer sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .data  (data),
        .trig  (trig),
        .busy  (busy)
    );

    initial begin
        wait (clock_on);
        forever begin
            clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2);
        end
    end

    task automatic check_output(input string signal, input logic value, input logic expected);
        if (value === 1'bx || value === 1'bz) begin
            unknown_outputs++;
            $display("UNKNOWN %s, %0d ps: %s is %b", step, $time, signal, value);
        end else if (value !== expected) begin
            failures++;
            $display("FAIL %s, %0d ps: %s is %b, expected %b", step, $time, signal, value, expected);
        end
    endtask

    // called an odd number of sixteenths after a clk edge, so that no check meets an edge
    task automatic watch(input int eighths);
        repeat (eighths) begin
            check_output("trig", trig, 1'b0);
            check_output("busy", busy, 1'b0);
            #(PERIOD / 8);
        end
    endtask

    task automatic start_train;
        @(negedge clk) #(PERIOD / 4);
        load = 1'b1;
        data = 8'hff;
        @(negedge clk) #(PERIOD / 4);
        load = 1'b0;
    endtask

    task automatic reset_train;
        rst_n = 1'b0;
        load = 1'bx;
        data = 8'hxx;
        #(PERIOD / 16) watch(20);

        @(negedge clk) #(PERIOD / 4);
        load = 1'b0;
        rst_n = 1'b1;
        step = {step, ", released"};
        #(PERIOD / 16) watch(96);
    endtask

    initial begin
        // reset from unknown inputs, no clk edge
        #(PERIOD) rst_n = 1'b0;
        step = "reset from unknown inputs";
        #(PERIOD / 16) watch(8);

        rst_n = 1'b1;
        step = "released, clk unknown";
        watch(8);

        load = 1'b0;
        clock_on = 1'b1;
        step = "idle clk after release";
        @(negedge clk) #(PERIOD / 16) watch(32);

        // reset with clk running and inputs unknown
        @(negedge clk) #(PERIOD / 4);
        step = "reset with idle clk";
        reset_train();

        // reset in the first half of a one
        start_train();
        @(posedge clk);
        @(posedge clk) #(PERIOD / 4);
        step = "train before reset, first half";
        check_output("trig", trig, 1'b1);
        check_output("busy", busy, 1'b1);
        step = "reset in the first half of a one";
        reset_train();

        // reset in the second half of the third one, where both pulse registers hold a one
        start_train();
        @(posedge clk);
        @(posedge clk);
        @(negedge clk) #(PERIOD / 4);
        step = "train before reset, second half";
        check_output("trig", trig, 1'b0);
        check_output("busy", busy, 1'b1);
        step = "reset in the second half of a one";
        reset_train();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
