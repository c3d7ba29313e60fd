// Stand-alone run of the model: writes its record and stops.
`timescale 1ns/1ps

module model_top;
  logic [14:0] d1, d2, d3;
  integer sample, b1, b2, b3;
  logic done;

  bauvik_model model (.d1(d1), .d2(d2), .d3(d3), .sample(sample), .b1(b1), .b2(b2), .b3(b3), .done(done));

  initial begin
    wait (done);
    $finish;
  end
endmodule
