`timescale 1ns/1ps

// Calibrated read yield over drawn macros: each draw calibrates through the engine, then the
// checkerboard and its inverse are written and read in all 32 words.
module model_yield;

    localparam real PERIOD_NS = 10.0;
    localparam int WORDS = 32;
    localparam int DONE_LIMIT = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cen = 1'b0;
    logic        we = 1'b0;
    logic [4:0]  addr = '0;
    logic [7:0]  din = '0;
    wire  [7:0]  dout;
    wire         cal;
    wire         done;
    wire  [39:0] trim;
    logic        cal_pin;
    logic [39:0] trim_pin;

    bukcal_calibration engine (.clk, .rst_n, .dout, .cal, .done, .trim);
    bukcal_model macro (.clk, .cen, .we, .cal(cal_pin), .addr, .din, .trim(trim_pin), .dout);

    // the engine's registers take 0.1 ns from clock to output
    always @(cal) cal_pin <= #0.1 cal;
    always @(trim) trim_pin <= #0.1 trim;

    always #(PERIOD_NS / 2) clk = ~clk;

    int macros = 400;
    int seed = 1;
    int good = 0;
    int not_done = 0;
    int at_rail = 0;
    real worst_residual_mv = 0.0;

    function automatic logic [7:0] checkerboard(int address, bit inverse);
        return (((address >> 1) + (address & 1)) % 2) ^ inverse ? 8'hff : 8'h00;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic access(input logic write, input int address, input logic [7:0] data);
        @(negedge clk);
        cen = 1'b1;
        we = write;
        addr = address[4:0];
        din = data;
        @(posedge clk);
    endtask

    // One drawn macro: true when it calibrates and then reads every word right
    task automatic one_macro(input int draw, output bit passed);
        int errors = 0;
        int cycles = 0;
        logic [4:0] code;
        real residual;

        macro.draw(64'(seed) * 64'd1000003 + 64'(draw));
        @(negedge clk);
        cen = 1'b0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            not_done++;
            passed = 1'b0;
            return;
        end

        for (int b = 0; b < 8; b++) begin
            code = trim[5 * b +: 5];
            if (code == 5'd0 || code == 5'd31)
                at_rail++;
            residual = magnitude(macro.offset_code_mv[code] + macro.amplifier_offset_mv[b]);
            if (residual > worst_residual_mv)
                worst_residual_mv = residual;
        end

        for (int pass = 0; pass < 2; pass++) begin
            for (int a = 0; a < WORDS; a++)
                access(1'b1, a, checkerboard(a, pass));
            for (int a = 0; a < WORDS; a++) begin
                access(1'b0, a, 8'h00);
                @(negedge clk);
                if (dout !== checkerboard(a, pass))
                    errors++;
            end
        end
        passed = errors == 0;
    endtask

    initial begin
        bit passed;

        void'($value$plusargs("macros=%d", macros));
        void'($value$plusargs("seed=%d", seed));
        if (macros < 1)
            $fatal(1, "model_yield: +macros=%0d", macros);
        macro.seed_noise(64'(seed));
        for (int draw = 0; draw < macros; draw++) begin
            one_macro(draw, passed);
            if (passed)
                good++;
        end
        $display("%0d of %0d drawn macros (seed %0d) calibrated and read every cell right", good, macros, seed);
        $display("%0d never finished, %0d amplifiers ended at code 0 or 31, worst read-mode residual %.3f mV",
                 not_done, at_rail, worst_residual_mv);
        $display("read_yield = %.6f", real'(good) / real'(macros));
        $finish;
    end

endmodule
