// DEM sequencer of the six unit sources. Each p in use (1, 2, 3 and 5) has its own
// rotation counter, and a rising edge of clk selects the p units that start at that
// counter, modulo 6, and advances it. So every unit is selected exactly p times in any
// six conversions at one p, however the readout interleaves the values of p. Any other
// p selects no unit and raises bad_p.
module dem_sequencer (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [2:0] p,
    output reg  [5:0] sel,
    output reg        bad_p
);

    reg [2:0] start_1, start_2, start_3, start_5;

    // units start .. start + count - 1, modulo 6
    function [5:0] window(input [2:0] start, input [2:0] count);
        reg [11:0] ones;
        begin
            ones = {6'b000000, 6'b111111 >> (3'd6 - count)} << start;
            window = ones[5:0] | ones[11:6];
        end
    endfunction

    function [2:0] next(input [2:0] start);
        next = (start == 3'd5) ? 3'd0 : start + 3'd1;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_1 <= 3'd0;
            start_2 <= 3'd0;
            start_3 <= 3'd0;
            start_5 <= 3'd0;
            sel     <= 6'b000000;
            bad_p   <= 1'b0;
        end else begin
            bad_p <= 1'b0;
            case (p)
                3'd1: begin sel <= window(start_1, 3'd1); start_1 <= next(start_1); end
                3'd2: begin sel <= window(start_2, 3'd2); start_2 <= next(start_2); end
                3'd3: begin sel <= window(start_3, 3'd3); start_3 <= next(start_3); end
                3'd5: begin sel <= window(start_5, 3'd5); start_5 <= next(start_5); end
                default: begin
                    sel   <= 6'b000000;
                    bad_p <= 1'b1;
                end
            endcase
        end
    end

endmodule
