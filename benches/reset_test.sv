`timescale 1ns/1ps

// Engine outputs from the first reset edge on, with unknown and random inputs before it
module reset_test;

    localparam int ENGINES = 4;
    localparam int EARLY_EDGES = 4;
    localparam int RESET_EDGES = 2;
    localparam int RELEASED_EDGES = 16;
    localparam int ROUNDS = 2;
    localparam int OUTPUT_BITS = 42;

    logic clk = 1'b0;
    logic rst_n [ENGINES];
    logic [7:0] dout [ENGINES];
    wire cal [ENGINES];
    wire done [ENGINES];
    wire [39:0] trim [ENGINES];

    integer seed = 1;
    int unknown_outputs = 0;
    bit checking = 1'b0;
    string phase = "";
    int edge_index = 0;

    for (genvar e = 0; e < ENGINES; e++) begin : engines
        bukcal_calibration engine (.clk, .rst_n(rst_n[e]), .dout(dout[e]),
                                   .cal(cal[e]), .done(done[e]), .trim(trim[e]));
    end

    always #5 clk = ~clk;

    // Unknown or floating bits, counted one by one
    function automatic int unknown_bits(logic [OUTPUT_BITS-1:0] outputs);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic logic [7:0] random_byte;
        return $random(seed);
    endfunction

    function automatic logic random_bit;
        return $random(seed);
    endfunction

    // Input patterns before reset
    //
    // Engine 0 sees rst_n and dout unknown, engine 1 both random, engine 2 rst_n unknown and
    // dout random, engine 3 rst_n random and dout unknown. In reset, engines 0 and 2 keep an
    // unknown dout and engines 1 and 3 a random one.
    task automatic drive_early;
        for (int e = 0; e < ENGINES; e++) begin
            rst_n[e] = e % 2 == 0 ? 1'bx : random_bit();
            dout[e] = e == 0 || e == 3 ? 8'hxx : random_byte();
        end
    endtask

    task automatic drive_reset;
        for (int e = 0; e < ENGINES; e++) begin
            rst_n[e] = 1'b0;
            dout[e] = e % 2 == 0 ? 8'hxx : random_byte();
        end
    endtask

    task automatic drive_released;
        for (int e = 0; e < ENGINES; e++) begin
            rst_n[e] = 1'b1;
            dout[e] = random_byte();
        end
    endtask

    // Count after every edge once checking starts
    always @(posedge clk) begin
        #1;
        if (checking)
            for (int e = 0; e < ENGINES; e++) begin
                int count;
                count = unknown_bits({cal[e], done[e], trim[e]});
                if (count > 0)
                    $display("UNKNOWN engine %0d, %s edge %0d: cal %b done %b trim %b",
                             e, phase, edge_index, cal[e], done[e], trim[e]);
                unknown_outputs += count;
            end
    end

    // Inputs change at the falling edge, before each rising one
    task automatic edges(input string name, input int count);
        phase = name;
        for (edge_index = 0; edge_index < count; edge_index++) begin
            if (name == "early")
                drive_early();
            else if (name == "reset")
                drive_reset();
            else
                drive_released();
            @(posedge clk);
            @(negedge clk);
        end
    endtask

    initial begin
        edges("early", EARLY_EDGES);
        for (int round = 0; round < ROUNDS; round++) begin
            checking = 1'b1;
            edges("reset", RESET_EDGES);
            edges("released", RELEASED_EDGES);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "reset test timed out in phase %s", phase);
    end

endmodule
