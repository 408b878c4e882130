`timescale 1us / 1ns

module sar_reset;

  localparam real period = 100.0;
  localparam int edges = 8;
  localparam int release_edges = 8;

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

  task automatic count_unknowns(logic reset_level, string moment);
    logic [8:0] outputs;
    string name;
    if (rst_n !== reset_level)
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
    #0.001 count_unknowns(1'b0, "after reset at time zero");
    for (int count = 1; count <= edges; count++) begin
      @(clk) #0.001;
      count_unknowns(1'b0, $sformatf("after clock edge %0d", count));
    end

    // release between edges, then through the synchronizer into the search
    #(period / 4) rst_n = 1'b1;
    #0.001 count_unknowns(1'b1, "after release");
    for (int count = 1; count <= release_edges; count++) begin
      @(clk) #0.001;
      count_unknowns(1'b1, $sformatf("after clock edge %0d from release", count));
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #((edges + release_edges + 4) * period / 2);
    $fatal(1, "sar_reset: no end after %0t us", $realtime);
  end

endmodule
