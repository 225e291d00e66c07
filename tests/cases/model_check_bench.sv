`timescale 1ns/1ps

// Known answers of the macro's model with tests/cases/model_params_check.txt
module model_check_bench;

    localparam int DRAWS = 100;
    localparam int NOISE_FIRES = 4000;

    logic        clk = 1'b0;
    logic        cen = 1'b0;
    logic        we = 1'b0;
    logic        cal = 1'b0;
    logic [4:0]  addr = '0;
    logic [7:0]  din = '0;
    logic [39:0] trim = {8{5'd16}};
    wire  [7:0]  dout;

    bukcal_model macro (.clk, .cen, .we, .cal, .addr, .din, .trim, .dout);

    always #5 clk = ~clk;

    real access_edge;
    real change_time [8];
    int  events;
    logic [7:0] word_a5 = 8'ha5;

    always @(dout) events++;
    always @(dout[0]) change_time[0] = $realtime;
    always @(dout[7]) change_time[7] = $realtime;


    // One access, set up at the falling edge; the result has settled at the next falling edge
    task automatic access(input logic enable, write, calibrate, input logic [4:0] address,
                          input logic [7:0] data);
        @(negedge clk);
        cen = enable;
        we = write;
        cal = calibrate;
        addr = address;
        din = data;
        @(posedge clk);
        access_edge = $realtime;
        @(negedge clk);
        cen = 1'b0;
        we = 1'b0;
        cal = 1'b0;
    endtask

    task automatic set_code(input int b, input int code);
        trim[5 * b +: 5] = code;
    endtask

    task automatic set_offsets(input real offset0, offset1, offset2, offset3);
        macro.set_amplifier_offset(0, offset0);
        macro.set_amplifier_offset(1, offset1);
        macro.set_amplifier_offset(2, offset2);
        macro.set_amplifier_offset(3, offset3);
    endtask

    function automatic int is_unknown(logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    initial begin
        int count, placement_errors;
        real sum, sum_squares, mean;
        real first_draw [8];
        bit repeats, differs;
        logic [NOISE_FIRES-1:0] sequence_a, sequence_b;

        // Unknown until the first access
        repeat (3) @(posedge clk);
        #2;
        $display("unknown_before_access = %0d", dout === 8'hxx);

        // Delays, from unknown and between values
        access(1, 1, 0, 20, 8'h0f);
        access(1, 1, 0, 21, 8'hf0);
        access(1, 0, 0, 20, 8'h00);
        $display("first_rise_ns = %.4f", change_time[0] - access_edge);
        $display("first_fall_ns = %.4f", change_time[7] - access_edge);
        access(1, 0, 0, 21, 8'h00);
        $display("rise_ns = %.4f", change_time[7] - access_edge);
        $display("fall_ns = %.4f", change_time[0] - access_edge);

        // Placement of a word in the array
        access(1, 1, 0, 13, 8'ha5);
        placement_errors = 0;
        for (int b = 0; b < 8; b++)
            if (macro.cells[6][2 * b + 1] !== word_a5[b] || macro.cells[6][2 * b] !== 1'bx)
                placement_errors++;
        $display("placement_errors = %0d", placement_errors);
        $display("dout_held_after_write = %0d", dout === 8'hf0);
        access(1, 0, 0, 13, 8'h00);
        $display("read_value = %0d", dout);

        events = 0;
        access(1, 0, 0, 13, 8'h00);
        $display("events_on_same_read = %0d", events);

        // Calibration fire at code 16: the flip point is 4 mV of the table, the offset and -2.5 mV
        set_offsets(10.0, -10.0, -1.5, -1.5001);
        access(0, 0, 1, 0, 8'h00);
        $display("calibration_positive_flip = %0d", dout[0]);
        $display("calibration_negative_flip = %0d", dout[1]);
        $display("calibration_at_flip = %0d", dout[2]);
        $display("calibration_below_flip = %0d", dout[3]);

        macro.set_amplifier_offset(4, -11.5);
        set_code(4, 17);
        access(0, 0, 1, 0, 8'h00);
        $display("calibration_code_17 = %0d", dout[4]);
        set_code(4, 18);
        access(0, 0, 1, 0, 8'h00);
        $display("calibration_code_18 = %0d", dout[4]);
        set_code(4, 16);

        // Writes are blocked while cal is high, whatever cen and we
        access(1, 1, 1, 13, 8'h5a);
        access(1, 0, 0, 13, 8'h00);
        $display("read_after_blocked_write = %0d", dout);

        // Read splits of 80 mV, and of 40 mV on one cell of half the current
        access(1, 1, 0, 2, 8'h03);
        macro.set_cell_current(1, 2, 10.0);
        set_offsets(75.9, 35.9, -84.1, -83.9);
        access(1, 0, 0, 2, 8'h00);
        $display("read_inside_splits = %0d", dout[3:0]);
        set_offsets(76.1, 36.1, -83.9, -84.1);
        access(1, 0, 0, 2, 8'h00);
        $display("read_outside_splits = %0d", dout[3:0]);

        // Unknown inputs
        trim[5 * 7 +: 5] = 5'b1x000;
        access(0, 0, 1, 0, 8'h00);
        $display("unknown_trim_gives_unknown = %0d", is_unknown(dout[7]) && (^dout[6:0]) !== 1'bx);
        set_code(7, 16);
        access(1'bx, 1, 0, 13, 8'h0f);
        count = 0;
        for (int b = 0; b < 8; b++)
            count += is_unknown(macro.cells[6][2 * b + 1]);
        $display("cells_unknown_after_unknown_write = %0d", count);

        // Mismatch draws
        macro.draw(5);
        for (int b = 0; b < 8; b++)
            first_draw[b] = macro.amplifier_offset_mv[b];
        macro.draw(6);
        differs = 1'b0;
        for (int b = 0; b < 8; b++)
            differs |= first_draw[b] != macro.amplifier_offset_mv[b];
        macro.draw(5);
        repeats = 1'b1;
        for (int b = 0; b < 8; b++)
            repeats &= first_draw[b] == macro.amplifier_offset_mv[b];
        $display("draw_repeats = %0d", repeats);
        $display("draw_seed_matters = %0d", differs);

        sum = 0.0;
        sum_squares = 0.0;
        for (int seed = 0; seed < DRAWS; seed++) begin
            macro.draw(1000 + seed);
            for (int b = 0; b < 8; b++) begin
                sum += macro.amplifier_offset_mv[b];
                sum_squares += macro.amplifier_offset_mv[b] ** 2;
            end
        end
        mean = sum / (8 * DRAWS);
        $display("drawn_offset_mean_mv = %.4f", mean);
        $display("drawn_offset_sigma_mv = %.4f", (sum_squares / (8 * DRAWS) - mean ** 2) ** 0.5);

        sum = 0.0;
        sum_squares = 0.0;
        for (int seed = 0; seed < DRAWS; seed++) begin
            macro.draw(2000 + seed);
            for (int row = 0; row < 16; row++)
                for (int column = 0; column < 16; column++) begin
                    sum += macro.cell_current_ua[row][column];
                    sum_squares += macro.cell_current_ua[row][column] ** 2;
                end
        end
        mean = sum / (256 * DRAWS);
        $display("drawn_current_mean_ua = %.4f", mean);
        $display("drawn_current_sigma_ua = %.4f", (sum_squares / (256 * DRAWS) - mean ** 2) ** 0.5);

        // Noise of 2 mV rms against a flip point 2 mV above zero
        macro.set_noise(2.0);
        for (int b = 0; b < 8; b++)
            macro.set_amplifier_offset(b, -4.0 + 2.5 + 2.0);
        for (int pass = 0; pass < 2; pass++) begin
            macro.seed_noise(3);
            for (int fire = 0; fire < NOISE_FIRES; fire++) begin
                access(0, 0, 1, 0, 8'h00);
                if (pass == 0)
                    sequence_a[fire] = dout[0];
                else
                    sequence_b[fire] = dout[0];
            end
        end
        count = 0;
        for (int fire = 0; fire < NOISE_FIRES; fire++)
            count += sequence_a[fire];
        $display("noise_ones_fraction = %.4f", real'(count) / NOISE_FIRES);
        $display("noise_repeats = %0d", sequence_a === sequence_b);

        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "model check bench timed out");
    end

endmodule
