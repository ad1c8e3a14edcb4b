// Stand-in for the model testbench that writes a short or garbled bit file.
`timescale 1ns / 1ps

module short_tb;

  parameter bit SHORT  = 1'b0;  // one bit fewer than asked
  parameter bit GARBLE = 1'b0;  // last bit written as z
  parameter bit FINISH = 1'b1;  // 0 ends on an empty event queue

  int    clocks, handle;
  string bits_name;

  initial begin
    if (!$value$plusargs("clocks=%d", clocks))  clocks = 4;
    if (!$value$plusargs("bits=%s", bits_name)) bits_name = "bits.txt";
    handle = $fopen(bits_name, "w");
    repeat (clocks - 1) $fdisplay(handle, "1");
    if (!SHORT) begin
      if (GARBLE) $fdisplay(handle, "z");
      else        $fdisplay(handle, "0");
    end
    $fclose(handle);
    if (FINISH) $finish;
  end

endmodule
