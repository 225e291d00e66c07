`timescale 1ns/1ps

// Calibration engine around the macro's model at 100 MHz, self-checking
module logic_bench;

    localparam real HALF_PERIOD_NS = 5.0;
    localparam int RESET_EDGES = 2;
    localparam int DONE_LIMIT = 64;
    localparam int HOLD_EDGES = 4;
    localparam int WORDS = 32;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cen = 1'b0;
    logic        we = 1'b0;
    logic [4:0]  addr = '0;
    logic [7:0]  din = '0;
    wire  [7:0]  dout;
    logic        cal;
    logic        done;
    logic [39:0] trim;

    int failures = 0;
    int worst_cycles = 0;
    string case_name = "";

    bukcal_calibration engine (.clk, .rst_n, .dout, .cal, .done, .trim);
    bukcal_model macro (.clk, .cen, .we, .cal, .addr, .din, .trim, .dout);

    always #(HALF_PERIOD_NS) clk = ~clk;

    function automatic void fail(string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Expected codes, from the model's equations
    //
    // The engine should leave the code whose read-mode flip point lies nearest zero. At exactly
    // half a step between codes c and c + 1 the calibration fire at c + 1 sees its flip point at
    // exactly zero, where the strict comparison reads 0, so a tie ends on the lower code c. The
    // ascending scan with a strict less-than keeps that lower code.
    function automatic real read_flip_mv(int b, int code);
        return macro.offset_code_mv[code] + macro.amplifier_offset_mv[b];
    endfunction

    function automatic int expected_code(int b);
        int best = 0;
        for (int code = 1; code < 32; code++)
            if (magnitude(read_flip_mv(b, code)) < magnitude(read_flip_mv(b, best)))
                best = code;
        return best;
    endfunction

    // The tie rule above needs a uniform step with the half-step leg at exactly half of it
    task automatic check_parameters;
        wait (macro.parameters_loaded);
        for (int code = 0; code < 31; code++)
            if (macro.offset_code_mv[code + 1] - macro.offset_code_mv[code] != -2.0 * macro.calibration_shift_mv)
                $fatal(1, "logic bench: its parameter file needs a uniform step of twice minus calibration_shift_mv");
    endtask

    task automatic set_offsets(input real offset0, offset1, offset2, offset3,
                                          offset4, offset5, offset6, offset7);
        macro.set_amplifier_offset(0, offset0);
        macro.set_amplifier_offset(1, offset1);
        macro.set_amplifier_offset(2, offset2);
        macro.set_amplifier_offset(3, offset3);
        macro.set_amplifier_offset(4, offset4);
        macro.set_amplifier_offset(5, offset5);
        macro.set_amplifier_offset(6, offset6);
        macro.set_amplifier_offset(7, offset7);
    endtask

    // Offsets that put every amplifier's nearest code at the given codes, off the code's centre
    task automatic set_codes(input int first_code, input real deviation);
        for (int b = 0; b < 8; b++)
            macro.set_amplifier_offset(b, -macro.offset_code_mv[first_code + b]
                                          + (b % 2 == 0 ? deviation : -deviation));
    endtask

    task automatic apply_reset;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (RESET_EDGES) @(posedge clk);
        @(negedge clk);
    endtask

    // One calibration from reset
    //
    // Rising edge 0 is the first with rst_n high, and done after edge k makes k + 1 cycles. With
    // unknown_first_fire set, dout must still be unknown at every edge up to the first fire, edge 1,
    // checked at the time of fire, before its decision can reach dout.
    task automatic run_calibration(input bit unknown_first_fire, input int tolerance);
        int cycles = 0;
        logic [39:0] final_trim;
        logic [4:0] code_bits;
        int code, expected;

        apply_reset();
        if (unknown_first_fire && dout !== 8'hxx)
            fail($sformatf("dout %b in reset, before any fire", dout));
        rst_n = 1'b1;

        for (int edge_index = 0; edge_index < DONE_LIMIT && cycles == 0; edge_index++) begin
            @(posedge clk);
            if (unknown_first_fire && edge_index <= 1) begin
                #(macro.clock_to_fire_ns);
                if (dout !== 8'hxx)
                    fail($sformatf("dout %b at edge %0d, before the first fire resolved", dout, edge_index));
            end
            @(negedge clk);
            if (unknown_first_fire && edge_index == 1 && (^dout) === 1'bx)
                fail($sformatf("dout %b after the first fire", dout));
            if (done === 1'b1)
                cycles = edge_index + 1;
        end
        if (cycles == 0)
            $fatal(1, "logic bench, %s: done never rose within %0d edges of reset release", case_name, DONE_LIMIT);
        if (cycles > worst_cycles)
            worst_cycles = cycles;

        for (int b = 0; b < 8; b++) begin
            code_bits = trim[5 * b +: 5];
            code = code_bits;
            expected = expected_code(b);
            if ((^code_bits) === 1'bx)
                fail($sformatf("bit %0d code %b unknown", b, code_bits));
            else if (code > expected + tolerance || code < expected - tolerance)
                fail($sformatf("bit %0d offset %.3f mV: code %0d, expected %0d within %0d", b,
                               macro.amplifier_offset_mv[b], code, expected, tolerance));
        end

        final_trim = trim;
        repeat (HOLD_EDGES) @(negedge clk);
        if (trim !== final_trim || done !== 1'b1 || cal !== 1'b0)
            fail($sformatf("outputs moved after done: trim %h to %h, done %b, cal %b",
                           final_trim, trim, done, cal));
    endtask

    // Reset in the middle of a search, with new offsets, so a search that kept any state from
    // the first attempt ends wrong
    task automatic run_interrupted(input int edges_before_reset);
        apply_reset();
        rst_n = 1'b1;
        repeat (edges_before_reset) @(posedge clk);
    endtask

    // Accesses, one a cycle, set up at the falling edge
    task automatic write_word(input logic [4:0] address, input logic [7:0] data);
        @(negedge clk);
        cen = 1'b1;
        we = 1'b1;
        addr = address;
        din = data;
        @(posedge clk);
    endtask

    task automatic read_word(input logic [4:0] address, input logic [7:0] expected);
        @(negedge clk);
        cen = 1'b1;
        we = 1'b0;
        addr = address;
        din = 'x;
        @(posedge clk);
        @(negedge clk);
        cen = 1'b0;
        if (dout !== expected)
            fail($sformatf("read at address %0d: %b, written %b", address, dout, expected));
    endtask

    // The physical checkerboard, 0x00 or 0xFF alternating with row + addr[0]
    function automatic logic [7:0] checkerboard(int address, bit inverse);
        return ((address / 2 + address % 2) % 2 == 1) ^ inverse ? 8'hff : 8'h00;
    endfunction

    task automatic check_checkerboards;
        for (int inverse = 0; inverse < 2; inverse++) begin
            for (int address = 0; address < WORDS; address++)
                write_word(address, checkerboard(address, inverse));
            for (int address = 0; address < WORDS; address++)
                read_word(address, checkerboard(address, inverse));
        end
        @(negedge clk);
        cen = 1'b0;
        we = 1'b0;
    endtask

    initial begin
        check_parameters();

        case_name = "dout unknown until the first fire";
        set_offsets(5.0, -17.2, 33.3, -52.9, 70.1, -80.4, 0.4, 91.2);
        run_calibration(1'b1, 0);

        for (int first_code = 0; first_code < 32; first_code += 8) begin
            case_name = $sformatf("whole trim range, codes %0d to %0d", first_code, first_code + 7);
            set_codes(first_code, first_code % 16 == 0 ? 2.9 : -1.7);
            run_calibration(1'b0, 0);
        end

        case_name = "past both ends of the trim range";
        set_offsets(-250.0, -93.0, -91.5, -300.0, 99.0, 96.5, 120.0, 400.0);
        run_calibration(1'b0, 0);

        case_name = "half a step between two codes, which ends on the lower code";
        for (int b = 0; b < 8; b++) begin
            int lower;
            lower = b == 7 ? 30 : 4 * b + b % 3;
            macro.set_amplifier_offset(b, -(macro.offset_code_mv[lower] + macro.offset_code_mv[lower + 1]) / 2.0);
            if (expected_code(b) != lower)
                fail($sformatf("bit %0d: the bench's expected code %0d is not the lower code %0d",
                               b, expected_code(b), lower));
        end
        run_calibration(1'b0, 0);

        case_name = "eight different offsets at once";
        set_offsets(-41.7, 12.2, -3.1, 77.7, -66.0, 29.5, -88.8, 55.4);
        run_calibration(1'b0, 0);

        case_name = "reads and writes after done";
        check_checkerboards();

        case_name = "reset after edge 3 of a search";
        set_offsets(22.0, -22.0, 61.3, -61.3, 8.8, -8.8, 90.0, -85.0);
        run_interrupted(4);
        set_offsets(-35.5, 47.1, -12.6, 3.9, 84.4, -70.2, -1.2, 18.0);
        run_calibration(1'b0, 0);

        case_name = "reset after edge 6 of a search";
        set_offsets(-35.5, 47.1, -12.6, 3.9, 84.4, -70.2, -1.2, 18.0);
        run_interrupted(7);
        set_offsets(22.0, -22.0, 61.3, -61.3, 8.8, -8.8, 90.0, -85.0);
        run_calibration(1'b0, 0);

        // Noise may move a decision near its flip point, so the codes may end one off the nearest
        case_name = "drawn macro with noise, seed 7";
        macro.draw(7);
        macro.set_noise(1.0);
        macro.seed_noise(11);
        run_calibration(1'b0, 1);
        check_checkerboards();

        $display("failures = %0d", failures);
        $display("calibration_cycles = %0d", worst_cycles);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "logic bench timed out at %t in %s", $realtime, case_name);
    end

endmodule
