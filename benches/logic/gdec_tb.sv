// Self-checking testbench of the gain decoder against a counting reference over every code.
`timescale 1ns / 1ps
module gdec_tb;

  logic [3:0]  g;
  logic [13:1] t;
  int failures = 0;
  int unknown = 0;

  gdec dut (.g(g), .t(t));

  // REFERENCE MODEL
  function automatic logic [13:1] reference(input int code);
    logic [13:1] lines;
    int top;
    top = (code > 13) ? 13 : code;
    lines = '0;
    for (int k = top + 1; k <= 13; k++) lines[k] = 1'b1;
    return lines;
  endfunction

  function automatic int connected(input logic [13:1] lines);
    int count = 0;
    for (int k = 1; k <= 13; k++) count += (lines[k] === 1'b1);
    return count;
  endfunction

  initial begin
    for (int code = 0; code < 16; code++) begin
      g = code[3:0];
      #10;
      if ($isunknown(t)) begin
        unknown++;
        failures++;
        $display("code %0d: unknown line %b", code, t);
      end else if (t !== reference(code)) begin
        failures++;
        $display("code %0d: lines %b, expected %b", code, t, reference(code));
      end

      // POLARITY
      // A higher code must connect fewer shunts, and code 13 none.
      if (connected(t) != 13 - ((code > 13) ? 13 : code)) begin
        failures++;
        $display("code %0d: %0d shunts connected", code, connected(t));
      end
    end
    $display("codes = 16");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
