// Aligns the three flash codes of each sample and applies the calibration table in fixed point.
module bauvik_datapath (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [14:0]        d1,
    input  logic [14:0]        d2,
    input  logic [14:0]        d3,
    input  logic [15:1][17:0]  lut,   // LUT[1..15], signed Q12.6
    input  logic signed [17:0] w2,    // signed Q12.6
    output logic [12:0]        code,  // unsigned Q11.2
    output logic               valid
);

    localparam int SUM_BITS = 23;
    localparam logic signed [SUM_BITS-1:0] CODE_MAX = 23'sd8191;

    function automatic logic [3:0] ones(input logic [14:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 15; i++)
            count = count + {3'b000, bits[i]};
        return count;
    endfunction

    // CAPTURE AND ALIGNMENT
    // At each edge d1 and d2 hold sample n and d3 still holds sample n-1, so flash 1 and 2 wait
    // one cycle as counts while flash 3 is captured again.
    logic [14:0] thermo1, thermo2, thermo3;
    logic [3:0]  count1, count2;
    logic        captured, counted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            thermo1  <= '0;
            thermo2  <= '0;
            thermo3  <= '0;
            count1   <= '0;
            count2   <= '0;
            captured <= 1'b0;
            counted  <= 1'b0;
        end else begin
            thermo1  <= d1;
            thermo2  <= d2;
            thermo3  <= d3;
            count1   <= ones(thermo1);
            count2   <= ones(thermo2);
            captured <= 1'b1;
            counted  <= captured;
        end
    end

    // CORRECTION
    // Every term is in Q.6, and a Q12.6 pin times a count stays in Q.6.
    logic signed [17:0]         entry;
    logic signed [21:0]         fine;
    logic signed [10:0]         last;
    logic signed [SUM_BITS-1:0] sum, rounded;
    logic [12:0]                saturated;

    assign entry = (count1 == 4'd0) ? 18'sd0 : $signed(lut[count1]);
    assign fine  = w2 * $signed({1'b0, count2});
    assign last  = $signed({1'b0, ones(thermo3), 6'b000000});
    assign sum   = entry + fine + last;

    // Round half up from 6 to 2 fraction bits
    assign rounded = (sum + 23'sd8) >>> 4;

    assign saturated = (rounded < 0)        ? 13'h0000 :
                       (rounded > CODE_MAX) ? 13'h1fff : rounded[12:0];

    // OUTPUT
    // The output holds its reset value until the first aligned sample, because the flash 3
    // capture in the first cycle after reset belongs to no sample.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else if (counted) begin
            code  <= saturated;
            valid <= 1'b1;
        end
    end

endmodule
