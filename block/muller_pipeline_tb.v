// Muller-pipeline block: gate-level bench
//
// Runs on the source netlist (block/muller_pipeline.v) and on the routed one
// (6_final.v), with the cells' Verilog models and their specify delays.
//
// Every wait has a limit in simulated time: one that runs out ends the run
// with a line "run ended early: watchdog, ...". Progress lines start with the
// time; the figures come last, one "name = number" line each.
`timescale 1ns/10ps

module muller_pipeline_tb;
  // bench timing, ns
  localparam real WAIT_LIMIT = 200;          // the longest wait of any step
  localparam real RUN_LIMIT = 2000;
  localparam real RESET_TIME = 5;
  localparam real DATA_LEAD = 0.5;           // din stands this long before req_in rises
  localparam real SENDER_PAUSE = 0.5;
  localparam real RECEIVER_PAUSE = 10;       // the receiver is slower, so the pipeline fills
  localparam real STEP_TIME = 3;             // each asymmetric and spare step is watched this long
  localparam real QUIET_TIME = 100;          // req_out stays low this long after the last token

  // token values: each of the four values four times, with repeats and changes
  localparam integer TOKENS = 16;
  reg [1:0] token_values [0:TOKENS-1];
  initial begin
    token_values[0] = 2'd1;  token_values[1] = 2'd1;  token_values[2] = 2'd2;  token_values[3] = 2'd3;
    token_values[4] = 2'd3;  token_values[5] = 2'd0;  token_values[6] = 2'd2;  token_values[7] = 2'd2;
    token_values[8] = 2'd1;  token_values[9] = 2'd3;  token_values[10] = 2'd0; token_values[11] = 2'd0;
    token_values[12] = 2'd3; token_values[13] = 2'd1; token_values[14] = 2'd2; token_values[15] = 2'd0;
  end

  // block under test
  reg reset = 0, req_in = 0, ack_in = 0;
  reg [1:0] din = 0;
  reg asym_a = 0, asym_bp = 0, spare_d = 0, spare_gate = 0;
  wire ack_out, req_out, asym_q, spare_q;
  wire [1:0] dout;

  muller_pipeline block (
    .reset(reset), .req_in(req_in), .ack_out(ack_out), .din(din),
    .req_out(req_out), .ack_in(ack_in), .dout(dout),
    .asym_a(asym_a), .asym_bp(asym_bp), .asym_q(asym_q),
    .spare_d(spare_d), .spare_gate(spare_gate), .spare_q(spare_q));

  // figures
  integer tokens_sent = 0, tokens_received = 0, tokens_passed = 0;
  integer asym_steps_passed = 0, spare_steps_passed = 0;
  integer most_in_flight = 0;
  real longest_sender_wait = 0, wait_start;
  reg ended = 0;

  // output changes, glitches included
  integer asym_q_changes = 0, spare_q_changes = 0;
  always @(asym_q) asym_q_changes = asym_q_changes + 1;
  always @(spare_q) spare_q_changes = spare_q_changes + 1;

  task report;
    begin
      $display("tokens_sent = %0d", tokens_sent);
      $display("tokens_passed = %0d", tokens_passed);
      $display("asym_steps_passed = %0d", asym_steps_passed);
      $display("spare_steps_passed = %0d", spare_steps_passed);
    end
  endtask

  task end_early(input string reason);
    begin
      if (!ended) begin
        ended = 1;
        $display("%9.2f ns  run ended early: %0s", $realtime, reason);
        report;
      end
      $finish;
    end
  endtask

  // waits on a port, each limited in simulated time
  localparam integer ACK_OUT = 0, REQ_OUT = 1;

  task automatic await(input integer port, input value, input string what);
    fork
      wait ((port == ACK_OUT ? ack_out : req_out) === value);
      begin
        #(WAIT_LIMIT);
        end_early($sformatf("watchdog, %0s within %0.0f ns", what, WAIT_LIMIT));
      end
    join_any
    disable fork;
  endtask

  // sender: data first, then req_in; din goes unknown once ack_out falls
  task send_tokens;
    integer index;
    begin
      for (index = 0; index < TOKENS; index = index + 1) begin
        din = token_values[index];
        #(DATA_LEAD) req_in = 1;
        wait_start = $realtime;
        await(ACK_OUT, 1, "ack_out did not rise after req_in rose");
        if ($realtime - wait_start > longest_sender_wait) longest_sender_wait = $realtime - wait_start;
        tokens_sent = tokens_sent + 1;
        if (tokens_sent - tokens_received > most_in_flight)
          most_in_flight = tokens_sent - tokens_received;
        $display("%9.2f ns  token %0d sent: %0d, %0d in the pipeline", $realtime, index + 1,
                 token_values[index], tokens_sent - tokens_received);
        #(SENDER_PAUSE) req_in = 0;
        await(ACK_OUT, 0, "ack_out did not fall after req_in fell");
        din = 2'bxx;
        #(SENDER_PAUSE);
      end
    end
  endtask

  // receiver: reads dout when req_out rises
  task receive_tokens;
    integer index;
    begin
      for (index = 0; index < TOKENS; index = index + 1) begin
        await(REQ_OUT, 1, "req_out did not rise");
        tokens_received = tokens_received + 1;
        if (dout === token_values[index]) begin
          tokens_passed = tokens_passed + 1;
          $display("%9.2f ns  token %0d received: %0d, passed", $realtime, index + 1, dout);
        end else
          $display("%9.2f ns  token %0d received: %b, expected %0d, FAILED", $realtime, index + 1, dout,
                   token_values[index]);
        #(RECEIVER_PAUSE) ack_in = 1;
        await(REQ_OUT, 0, "req_out did not fall after ack_in rose");
        #(RECEIVER_PAUSE) ack_in = 0;
      end
      // no token beyond the sequence
      fork
        begin
          wait (req_out !== 1'b0);
          end_early($sformatf("req_out went to %b after the last token", req_out));
        end
        #(QUIET_TIME);
      join_any
      disable fork;
      $display("%9.2f ns  req_out stayed low for %0.0f ns after the last token", $realtime, QUIET_TIME);
    end
  endtask

  // one step of a latch or C-element output: drive, then watch it for STEP_TIME
  function step_passed(input value, input expected, input integer changes, input holds);
    step_passed = value === expected && changes <= (holds ? 0 : 1);
  endfunction

  task asym_step(input integer step, input a, input bp, input expected, input holds);
    reg passed;
    begin
      asym_a = a;
      asym_bp = bp;
      asym_q_changes = 0;
      #(STEP_TIME);
      passed = step_passed(asym_q, expected, asym_q_changes, holds);
      if (passed) asym_steps_passed = asym_steps_passed + 1;
      $display("%9.2f ns  asymmetric step %0d, A %b BP %b: Q %b after %0d changes, expected %b%0s, %0s",
               $realtime, step, a, bp, asym_q, asym_q_changes, expected, holds ? " held" : "",
               passed ? "passed" : "FAILED");
    end
  endtask

  task spare_step(input integer step, input gate, input d, input expected, input holds);
    reg passed;
    begin
      spare_gate = gate;
      spare_d = d;
      spare_q_changes = 0;
      #(STEP_TIME);
      passed = step_passed(spare_q, expected, spare_q_changes, holds);
      if (passed) spare_steps_passed = spare_steps_passed + 1;
      $display("%9.2f ns  spare step %0d, GATE %b D %b: Q %b after %0d changes, expected %b%0s, %0s",
               $realtime, step, gate, d, spare_q, spare_q_changes, expected, holds ? " held" : "",
               passed ? "passed" : "FAILED");
    end
  endtask

  // run watchdog
  initial begin
    #(RUN_LIMIT);
    end_early($sformatf("watchdog, the run passed %0.0f ns", RUN_LIMIT));
  end

  initial begin
    // reset with every input low
    $display("%9.2f ns  reset", $realtime);
    reset = 1;
    #(RESET_TIME) reset = 0;
    #(RESET_TIME);
    if (req_out !== 1'b0 || ack_out !== 1'b0)
      end_early($sformatf("after reset req_out is %b and ack_out %b, not 0", req_out, ack_out));
    $display("%9.2f ns  reset released: req_out 0, ack_out 0", $realtime);

    // tokens
    fork
      send_tokens;
      receive_tokens;
    join
    $display("%9.2f ns  tokens: %0d sent, %0d received, at most %0d in the pipeline; the sender waited up to %0.2f ns",
             $realtime, tokens_sent, tokens_received, most_in_flight, longest_sender_wait);

    // asymmetric C-element: BP raises Q but cannot lower it
    asym_step(1, 0, 0, 0, 0);
    asym_step(2, 1, 1, 1, 0);
    asym_step(3, 1, 0, 1, 1);
    asym_step(4, 0, 0, 0, 0);
    // A alone neither raises Q nor needs BP low to lower it
    asym_step(5, 1, 0, 0, 1);
    asym_step(6, 1, 1, 1, 0);
    asym_step(7, 0, 1, 0, 0);

    // spare latch chain: transparent while GATE is high, holding while low
    spare_step(1, 1, 1, 1, 0);
    spare_step(2, 1, 0, 0, 0);
    spare_step(3, 1, 1, 1, 0);
    spare_step(4, 0, 1, 1, 1);
    spare_step(5, 0, 0, 1, 1);
    spare_step(6, 1, 0, 0, 0);
    spare_step(7, 0, 0, 0, 1);
    spare_step(8, 0, 1, 0, 1);

    ended = 1;
    report;
    $finish;
  end
endmodule
