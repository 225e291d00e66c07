`timescale 1ns/1ps

// The model bench's macro reads, on the model: the same words, edges and code as the transistor deck
module model_read;

    localparam real PERIOD_NS = 10.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real SETUP_NS = 3.0;

    logic        clk = 1'b0;
    logic        cen = 1'b0;
    logic        we = 1'b0;
    logic        cal = 1'b0;
    logic [4:0]  addr = '0;
    logic [7:0]  din = '0;
    logic [39:0] trim = {8{5'b10000}};
    wire  [7:0]  dout;

    bukcal_model macro (.clk, .cen, .we, .cal, .addr, .din, .trim, .dout);

    real edge_ns;
    real worst_ns = 0.0;

    // the inverse checkerboard that the transistor deck's cells start from
    function automatic logic [7:0] word_of(int address);
        return ((address >> 1) + (address & 1)) % 2 ? 8'h00 : 8'hff;
    endfunction

    // inputs change SETUP_NS ahead of the edge, as the transistor deck's drivers do
    task automatic cycle(input logic enable, input logic write, input int address, input logic [7:0] data);
        @(negedge clk);
        #(PERIOD_NS / 2 - SETUP_NS);
        cen = enable;
        we = write;
        addr = address[4:0];
        din = data;
        @(posedge clk);
        edge_ns = $realtime;
    endtask

    // Access of the read that starts at edge_ns: the last dout bit to reach its new value
    task automatic timed_read(input int address);
        logic [7:0] previous, expected;
        real arrival_ns;

        previous = dout;
        expected = word_of(address);
        if (previous !== ~expected)
            $fatal(1, "model_read: dout %h before the read of %0d, not %h", previous, address, ~expected);
        cycle(1'b1, 1'b0, address, 8'h00);
        wait (dout === expected);
        arrival_ns = $realtime - edge_ns;
        $display("read of word %0d: %h after %.4f ns", address, dout, arrival_ns);
        if (arrival_ns > worst_ns)
            worst_ns = arrival_ns;
    endtask

    initial begin
        clk = 1'b0;
        #(FIRST_EDGE_NS - PERIOD_NS / 2);
        forever begin
            clk = 1'b0;
            #(PERIOD_NS / 2);
            clk = 1'b1;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        // the cells first, then the transistor deck's reads
        cycle(1'b1, 1'b1, 0, word_of(0));
        cycle(1'b1, 1'b1, 30, word_of(30));
        cycle(1'b1, 1'b0, 0, 8'h00);
        #(PERIOD_NS / 2);
        if (dout !== word_of(0))
            $fatal(1, "model_read: the first read gave %h, not %h", dout, word_of(0));
        timed_read(30);
        timed_read(0);
        $display("access_ns = %.4f", worst_ns);
        $finish;
    end

    initial begin
        #1000;
        $fatal(1, "model_read: timed out");
    end

endmodule
