`timescale 1ns/1ps

// Eight sense amplifiers with offsets in trim steps, latching cal like the macro
module sense_amplifier_standin (
    input  logic        clk,
    input  logic        cal,
    input  logic [39:0] trim,
    output logic [7:0]  dout
);

    real        offset [8];
    logic [7:0] unknown_first_fire;
    logic       fired;
    logic [4:0] code;

    task automatic power_up;
        dout = 'x;
        fired = 1'b0;
    endtask

    // The half-step leg is on during calibration. At exactly half a step the comparison reads 0,
    // so an offset halfway between two codes ends on the lower one.
    always @(posedge clk) begin
        if (cal) begin
            #3;
            for (int b = 0; b < 8; b++) begin
                code = trim[5*b +: 5];
                if ((^code) === 1'bx || (!fired && unknown_first_fire[b]))
                    dout[b] = 1'bx;
                else
                    dout[b] = (offset[b] + code - 16 - 0.5) < 0.0;
            end
            fired = 1'b1;
        end
    end

endmodule


module engine_testbench;

    localparam int DONE_EDGE = 10;
    localparam int CHECKED_EDGES = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    wire  [7:0]  dout;
    logic        cal;
    logic        done;
    logic [39:0] trim;

    real offset [8];
    int failures = 0;
    int runs = 0;
    int worst_cycles = 0;

    bukcal_calibration engine (.clk, .rst_n, .dout, .cal, .done, .trim);
    sense_amplifier_standin amplifiers (.clk, .cal, .trim, .dout);

    always #5 clk = ~clk;

    function automatic void fail(string message);
        failures++;
        if (failures <= 40)
            $display("FAIL run %0d: %s", runs, message);
    endfunction

    // Icarus misreads $isunknown of a concatenation inside a delayed task, so pack it first
    function automatic bit unknown(logic [41:0] outputs);
        return $isunknown(outputs);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int nearest_code(real offset);
        int best = 0;
        for (int code = 1; code < 32; code++)
            if (magnitude(offset + code - 16) < magnitude(offset + best - 16))
                best = code;
        return best;
    endfunction

    task automatic set_offsets(input real offset0, offset1, offset2, offset3,
                                          offset4, offset5, offset6, offset7);
        offset[0] = offset0;
        offset[1] = offset1;
        offset[2] = offset2;
        offset[3] = offset3;
        offset[4] = offset4;
        offset[5] = offset5;
        offset[6] = offset6;
        offset[7] = offset7;
        for (int b = 0; b < 8; b++)
            amplifiers.offset[b] = offset[b];
    endtask

    // Reset for two edges, checking the outputs right after each reset edge
    task automatic apply_reset;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) begin
            @(posedge clk);
            #1;
            if (unknown({cal, done, trim}))
                fail($sformatf("unknown output in reset: cal %b done %b trim %h", cal, done, trim));
            else if (cal !== 1'b0 || done !== 1'b0 || trim !== {8{5'b10000}})
                fail($sformatf("reset state: cal %b done %b trim %h", cal, done, trim));
        end
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Edge-by-edge schedule from reset release, with the final codes checked against the offsets
    task automatic run_calibration(input logic [7:0] unknown_first_fire, input bit from_power_up);
        logic [39:0] previous_trim;
        int cycles = 0;

        runs++;
        amplifiers.unknown_first_fire = unknown_first_fire;
        if (from_power_up)
            amplifiers.power_up();
        apply_reset();

        for (int edge_index = 0; edge_index < CHECKED_EDGES; edge_index++) begin
            previous_trim = trim;
            @(posedge clk);
            #1;
            if (unknown({cal, done, trim}))
                fail($sformatf("unknown output after edge %0d: cal %b done %b trim %h",
                               edge_index, cal, done, trim));
            if (cal !== (edge_index % 2 == 0 && edge_index < DONE_EDGE))
                fail($sformatf("cal %b after edge %0d", cal, edge_index));
            if (done !== (edge_index >= DONE_EDGE))
                fail($sformatf("done %b after edge %0d", done, edge_index));
            if ((edge_index % 2 == 1 || edge_index > DONE_EDGE) && trim !== previous_trim)
                fail($sformatf("trim moved on edge %0d: %h to %h", edge_index, previous_trim, trim));
            if (done === 1'b1 && cycles == 0)
                cycles = edge_index + 1;
        end
        if (cycles > worst_cycles)
            worst_cycles = cycles;

        for (int b = 0; b < 8; b++)
            if (!unknown_first_fire[b] && trim[5*b +: 5] !== nearest_code(offset[b]))
                fail($sformatf("bit %0d offset %.3f: code %b, nearest %b",
                               b, offset[b], trim[5*b +: 5], nearest_code(offset[b])));
    endtask

    // A reset in the middle of a search starts it again
    task automatic run_interrupted;
        amplifiers.unknown_first_fire = '0;
        amplifiers.power_up();
        apply_reset();
        repeat (5) @(posedge clk);
        run_calibration('0, 1'b0);
    endtask

    // Codes after done ignore any dout, unknown included
    task automatic check_frozen;
        logic [39:0] final_trim;

        final_trim = trim;
        force dout = 8'h55;
        @(posedge clk);
        force dout = 8'haa;
        @(posedge clk);
        force dout = 8'hxx;
        @(posedge clk);
        force dout = 8'h0f;
        @(posedge clk);
        #1;
        release dout;
        if (trim !== final_trim || done !== 1'b1 || cal !== 1'b0)
            fail($sformatf("outputs moved after done: trim %h to %h, done %b, cal %b",
                           final_trim, trim, done, cal));
    endtask

    initial begin
        // ends of the range, out of range both ways, halfway between codes
        set_offsets(-15.0, 16.0, -20.0, 20.0, 0.5, -2.5, 3.3, -7.8);
        run_calibration('0, 1'b1);
        check_frozen();

        set_offsets(0.0, -0.49, 0.51, -15.5, 15.5, -9.0, 11.2, -4.6);
        run_calibration('0, 1'b1);

        set_offsets(-15.49, 15.49, -16.0, 16.6, 6.5, -11.5, 0.25, -0.75);
        run_calibration('0, 1'b1);

        // unknown dout at the first fire on half of the channels
        set_offsets(-3.7, 2.2, 14.1, -12.9, 0.5, 7.7, -1.1, 9.4);
        run_calibration(8'b1010_0101, 1'b1);

        set_offsets(5.25, -5.25, 1.75, -1.75, 12.0, -12.0, 0.0, 8.5);
        run_interrupted();

        $display("engine testbench: %0d failures, done after %0d cycles, %0d runs",
                 failures, worst_cycles, runs);
        if (failures != 0 || worst_cycles != DONE_EDGE + 1)
            $fatal(1, "engine testbench failed");
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "engine testbench timed out");
    end

endmodule
