// Six-bit successive-approximation search for the IF offset trim.
module alrmix_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,    // 1: ifp above ifn
    output logic [5:0] d,
    output logic       cal,
    output logic       pre,
    output logic       done
);

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign rst_sync_n = sync[1];

  // SEARCH
  logic [5:0] trial;  // one-hot pointer to the bit under test, zero when finished

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      d     <= 6'b100000;
      trial <= 6'b100000;
      done  <= 1'b0;
    end else if (trial != 6'b000000) begin
      d     <= (cmp ? (d & ~trial) : d) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

  // OUTPUTS
  // Both come from flop outputs through one gate, so cal rises and pre falls on the
  // same edge that releases the search, a cycle earlier than a registered copy would.
  assign pre = ~rst_sync_n;
  assign cal = rst_sync_n & ~done;

endmodule
