`timescale 1ns/1ps

// Start-up offset calibration for the eight sense amplifiers of the macro. After reset it searches
// all eight 5-bit trim codes in parallel by successive approximation, MSB first, two clock cycles per
// bit. A trial bit goes out with cal on an even edge, the macro fires on the next edge, and the even
// edge after that keeps the bit where dout is 1. done rises after edge 10, and the codes then hold
// until the next reset.

module bukcal_calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    output logic        cal,
    output logic        done,
    output logic [39:0] trim
);

    logic       started;
    logic [4:0] trial;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            started <= 1'b0;
            cal <= 1'b0;
            done <= 1'b0;
            trial <= 5'b10000;
            trim <= {8{5'b10000}};
        end else if (!started) begin
            started <= 1'b1;
            cal <= 1'b1;
        end else if (cal) begin
            cal <= 1'b0;
        end else if (!done) begin
            for (int b = 0; b < 8; b++) begin
                // An unknown dout takes the else branch, so the code stays known.
                if (dout[b])
                    trim[5*b +: 5] <= trim[5*b +: 5] | (trial >> 1);
                else
                    trim[5*b +: 5] <= (trim[5*b +: 5] & ~trial) | (trial >> 1);
            end
            trial <= trial >> 1;
            cal <= !trial[0];
            done <= trial[0];
        end
    end

endmodule


// Top level for d_cosim. The Icarus shim of ngspice carries at most 32 bits per port and hangs on a
// wider one, so trim leaves as one 5-bit port per amplifier, highest first, which keeps the node
// order of trim[39:0].
module bukcal_calibration_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] dout,
    output logic       cal,
    output logic       done,
    output logic [4:0] code7, code6, code5, code4, code3, code2, code1, code0
);

    bukcal_calibration engine (
        .clk, .rst_n, .dout, .cal, .done,
        .trim({code7, code6, code5, code4, code3, code2, code1, code0})
    );

endmodule
