// Reset test of alrmix_sar with rst_n asserted and released at and near both clock edges.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real PERIOD = 50.0;  // 20 MHz
  localparam real NEAR = 1.0;     // ns before and after an edge
  localparam real LSB = 4e-3;
  localparam int HOLD = 3;        // cycles in reset

  logic       clk = 1'b0;
  logic       rst_n;              // unknown until the first assertion
  logic       cmp;                // the comparator's latch has no reset
  logic [5:0] d;
  logic       cal, pre, done;
  wire  [8:0] outputs = {done, pre, cal, d};

  alrmix_sar dut (.clk, .rst_n, .cmp, .d, .cal, .pre, .done);

  // CLOCK
  // Each edge is made at the end of its time step, so rst_n set at the edge's own time lands ahead
  // of it. A wait on the edge followed by #0 lands after it, which gives the other order.
  always begin
    #(PERIOD / 2);
    #0 clk = ~clk;
  end

  // COMPARATOR
  // It decides on the falling edge while cal is high and holds the decision, as the StrongARM and its
  // latch do. An unknown code or cal gives an unknown decision, so that it reaches the outputs.
  real offset = 0.0;

  always @(negedge clk) begin
    if (cal === 1'b1)
      cmp <= $isunknown(d) ? 1'bx : (offset + LSB * (real'(d) - 32.0) - LSB / 2 > 0.0);
    else if (cal !== 1'b0)
      cmp <= 1'bx;
  end

  // UNKNOWN OUTPUTS
  // Checked from just after each assertion of rst_n, which covers its release and the cycles after.
  logic       checking = 1'b0;
  logic [8:0] seen = '0;          // outputs found x or z in this case
  int         unknown_outputs = 0;

  task automatic check_outputs();
    if (checking)
      for (int bit_index = 0; bit_index < 9; bit_index++)
        if ($isunknown(outputs[bit_index])) seen[bit_index] = 1'b1;
  endtask

  always @(outputs) check_outputs();
  always #0.5 check_outputs();

  // SEQUENCE
  // ON_EDGE is the edge's own time step with rst_n changed first, AFTER_EDGE the same step with the
  // edge first.
  typedef enum {EARLY, ON_EDGE, AFTER_EDGE, LATE} position_t;

  task automatic at_edge(input bit rising, input position_t position);
    case (position)
      EARLY: begin
        if (rising) @(posedge clk); else @(negedge clk);
        #(PERIOD - NEAR);
      end
      ON_EDGE: begin
        if (rising) @(negedge clk); else @(posedge clk);
        #(PERIOD / 2);
      end
      AFTER_EDGE: begin
        if (rising) @(posedge clk); else @(negedge clk);
        #0;
      end
      LATE: begin
        if (rising) @(posedge clk); else @(negedge clk);
        #(NEAR);
      end
    endcase
  endtask

  task automatic run_case(input bit rising, input position_t position, input int cycles, input real vos);
    realtime released;
    logic    done_seen = 1'b0;
    string   name;

    name = $sformatf("%s edge, %s, offset %0.1f mV", rising ? "rising" : "falling", position.name(),
                     vos * 1e3);
    offset = vos;
    at_edge(rising, position);
    rst_n = 1'b0;
    #0.001 checking = 1'b1;
    repeat (HOLD) @(posedge clk);

    at_edge(rising, position);
    rst_n = 1'b1;
    released = $realtime;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (done === 1'b1 && !done_seen) begin
        done_seen = 1'b1;
        $display("%s: done %0.1f ns after release, code %0d", name, $realtime - 1 - released, d);
      end
    end
    if (!done_seen) $display("%s: stopped %0.1f ns after release, code %0d", name, $realtime - 1 - released, d);

    checking = 1'b0;
    for (int bit_index = 0; bit_index < 9; bit_index++) unknown_outputs += seen[bit_index];
    seen = '0;
  endtask

  real offsets[8] = '{-49e-3, 37e-3, 2.1e-3, -1.9e-3, 1.0, -1.0, 0.5e-3, -0.3e-3};
  int  cases = 0;

  initial begin
    // power-up: rst_n, the flops and the comparator's latch all unknown for two cycles
    repeat (2) @(posedge clk);

    foreach (offsets[index]) begin
      for (position_t position = position.first(); ; position = position.next()) begin
        run_case(index % 2 == 0, position, 12, offsets[index]);
        cases++;
        if (position == position.last()) break;
      end
    end

    // reset asserted again in the middle of a search
    for (position_t position = position.first(); ; position = position.next()) begin
      run_case(1'b1, position, 4, -49e-3);
      run_case(1'b0, position, 4, 37e-3);
      cases += 2;
      if (position == position.last()) break;
    end

    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #1ms;
    $fatal(1, "reset test did not finish");
  end

endmodule
