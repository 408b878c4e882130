module sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [6:0] trim,
  output logic       cal,
  output logic       done
);

  // reset synchronizer
  logic sync_first;
  logic sync_second;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // probe[7] marks the settling period, probe[k] puts trim bit k on trial
  logic [7:0] probe;

  always_ff @(posedge clk or negedge sync_second) begin
    if (!sync_second) begin
      trim  <= 7'd64;
      probe <= 8'd0;
      cal   <= 1'b0;
      done  <= 1'b0;
    end else if (!cal && !done) begin
      trim  <= 7'd64;
      probe <= 8'b1000_0000;
      cal   <= 1'b1;
    end else if (cal) begin
      for (int k = 0; k < 7; k++) begin
        if (probe[k])
          trim[k] <= cmp;
        else if (probe[k + 1])
          trim[k] <= 1'b1;
      end
      probe <= probe >> 1;

      if (probe[0]) begin
        cal  <= 1'b0;
        done <= 1'b1;
      end
    end
  end

endmodule
