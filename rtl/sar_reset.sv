`timescale 1us / 1ns

module sar_reset;

  localparam real period = 100.0;
  localparam int edges = 8;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp = 1'b0;
  logic [6:0] trim;
  logic cal;
  logic done;

  int unknown_outputs = 0;

  sar dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .trim  (trim),
    .cal   (cal),
    .done  (done)
  );

  // driven low inside time zero by a nonblocking assignment, because a declaration
  // initializer makes no event and the asynchronous reset would wait for a clock edge
  initial rst_n <= 1'b0;

  always #(period / 2) clk = ~clk;
  always @(negedge clk) cmp = ~cmp;

  task automatic count_unknowns(string moment);
    logic [8:0] outputs;
    string name;
    if (rst_n !== 1'b0)
      $fatal(1, "rst_n is %b %s", rst_n, moment);
    outputs = {done, cal, trim};
    for (int k = 0; k < 9; k++)
      if ($isunknown(outputs[k])) begin
        unknown_outputs++;
        if (k == 8)
          name = "done";
        else if (k == 7)
          name = "cal";
        else
          name = $sformatf("trim[%0d]", k);
        $display("unknown: %s is %b %s", name, outputs[k], moment);
      end
  endtask

  initial begin
    #0.001 count_unknowns("after reset at time zero");
    for (int count = 1; count <= edges; count++) begin
      @(clk) #0.001;
      count_unknowns($sformatf("after clock edge %0d", count));
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #((edges + 2) * period / 2);
    $fatal(1, "sar_reset: no end after %0t us", $realtime);
  end

endmodule
