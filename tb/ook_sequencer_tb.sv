`timescale 1ps / 1ps

module ook_sequencer_tb;

    localparam int SPAN = 24;
    localparam int LEAD = 2;
    localparam logic [7:0] IDLE_DATA = 8'hff;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [7:0] data = IDLE_DATA;
    logic       trig;
    logic       busy;

    int    period;
    int    failures = 0;
    string case_name;

    logic       load_at [SPAN];
    logic [7:0] byte_at [SPAN];
    logic       expected_trig [SPAN];
    logic       expected_busy [SPAN];

    ook_sequencer sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .data  (data),
        .trig  (trig),
        .busy  (busy)
    );

    task automatic check(input string signal, input logic actual, input logic expected);
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s at %0d MHz, %0d ps: %s is %b, expected %b",
                     case_name, 1000000 / period, $time, signal, actual, expected);
        end
    endtask

    // inputs change an eighth of a period before the rising edge, and each half is sampled three times between the edges
    task automatic cycle(input logic next_load, input logic [7:0] next_data, input logic trig_high, input logic busy_high);
        load = next_load;
        data = next_data;
        #(period / 8) clk = 1'b1;

        for (int eighth = 1; eighth < 8; eighth++) begin
            #(period / 8);
            if (eighth == 4) begin
                clk = 1'b0;
            end else begin
                check("trig", trig, trig_high && eighth < 4);
                check("busy", busy, busy_high);
            end
        end
    endtask

    task automatic clear_loads;
        for (int k = 0; k < SPAN; k++) begin
            load_at[k] = 1'b0;
            byte_at[k] = IDLE_DATA;
        end
    endtask

    task automatic load_byte(input int at, input logic [7:0] value);
        load_at[at] = 1'b1;
        byte_at[at] = value;
    endtask

    task automatic run_case(input string name);
        case_name = name;

        // expected train
        for (int k = 0; k < SPAN; k++) begin
            expected_trig[k] = 1'b0;
            expected_busy[k] = 1'b0;
        end
        for (int k = 0; k < SPAN; k++)
            if (load_at[k] && (k == 0 || !expected_busy[k - 1]))
                for (int b = 0; b < 8 && k + b < SPAN; b++) begin
                    expected_trig[k + b] = byte_at[k][7 - b];
                    expected_busy[k + b] = 1'b1;
                end

        // idle lead, then the case
        repeat (LEAD)
            cycle(1'b0, IDLE_DATA, 1'b0, 1'b0);
        for (int k = 0; k < SPAN; k++)
            cycle(load_at[k], load_at[k] ? byte_at[k] : IDLE_DATA, expected_trig[k], expected_busy[k]);
        clear_loads();
    endtask

    task automatic run_cases;
        load_byte(0, 8'h80);
        run_case("single_msb");
        load_byte(0, 8'h01);
        run_case("single_lsb");
        load_byte(0, 8'h10);
        run_case("single_middle");

        load_byte(0, 8'hc0);
        run_case("pair_first");
        load_byte(0, 8'h03);
        run_case("pair_last");
        load_byte(0, 8'hff);
        run_case("all_ones");
        load_byte(0, 8'h00);
        run_case("all_zeros");
        load_byte(0, 8'hb2);
        run_case("mixed");

        // second load on the first edge that sees busy low
        load_byte(0, 8'h81);
        load_byte(9, 8'hff);
        run_case("back_to_back");

        load_byte(0, 8'hb2);
        load_byte(3, 8'h4d);
        run_case("load_while_busy");

        // busy is still high at the edge that ends the last bit
        load_byte(0, 8'h01);
        load_byte(8, 8'h80);
        run_case("load_on_last_edge");

        for (int k = 0; k < 18; k++)
            load_byte(k, k < 9 ? 8'hb2 : 8'h4d);
        run_case("load_held");
    endtask

    initial begin
        clear_loads();

        // 100 MHz, then 200 MHz
        for (int pass = 0; pass < 2; pass++) begin
            period = pass == 0 ? 10000 : 5000;
            rst_n = 1'b0;
            #(period) rst_n = 1'b1;
            run_cases();
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
