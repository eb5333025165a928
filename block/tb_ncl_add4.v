// ncl_add4 testbench: every input word as a NULL wave and then a DATA wave whose inputs
// arrive one at a time in a seeded order. An output rail may assert only once the inputs
// that have arrived decide its pair, and done may rise or fall only with every pair.
`timescale 1ns / 1ps
module tb_ncl_add4;
  reg [3:0] a0, a1, b0, b1;
  reg c0, c1;
  wire [3:0] s0, s1;
  wire co0, co1, done, ko;

  ncl_add4 dut (.a0(a0), .a1(a1), .b0(b0), .b1(b1), .c0(c0), .c1(c1),
                .s0(s0), .s1(s1), .co0(co0), .co1(co1), .done(done), .ko(ko));

  // input k of a word: a[3:0] are 0 to 3, b[3:0] 4 to 7, the carry in 8
  localparam INPUTS = 9;
  localparam SETTLE = 5;
  localparam WAIT_STEPS = 200;

  integer seed, first_seed;
  integer errors;
  reg [8:0] word;
  reg [8:0] arrived;
  reg data_wave;

  function [4:0] total(input [8:0] bits);
    total = bits[3:0] + bits[7:4] + bits[8];
  endfunction

  function value(input [8:0] bits, input integer pair);
    reg [4:0] sum;
    begin
      sum = total(bits);
      value = sum[pair];
    end
  endfunction

  // whether the arrived inputs fix the pair, whatever the missing ones are
  function decided(input integer pair);
    integer missing;
    reg first;
    begin
      decided = 1;
      first = value(word & arrived, pair);
      for (missing = 0; missing < 512; missing = missing + 1)
        if ((missing & arrived) == 0 && value((word & arrived) | missing, pair) != first)
          decided = 0;
    end
  endfunction

  function [1:0] rails(input integer pair);
    rails = pair < 4 ? {s1[pair], s0[pair]} : {co1, co0};
  endfunction

  task fail(input [8*48-1:0] what, input integer pair);
    begin
      errors = errors + 1;
      if (errors <= 10)
        $display("FAIL word %0d pair %0d at %0t: %0s (arrived %b)", word, pair, $realtime, what, arrived);
    end
  endtask

  task check_rail(input integer pair);
    reg [1:0] now;
    begin
      now = rails(pair);
      if (now == 2'b11)
        fail("both rails asserted", pair);
      else if (now != 2'b00 && !data_wave)
        fail("a rail asserted in a NULL wave", pair);
      else if (now != 2'b00 && !decided(pair))
        fail("asserted before its last needed input", pair);
      else if (now != 2'b00 && now[1] != value(word, pair))
        fail("asserted the wrong rail", pair);
    end
  endtask

  always @(posedge s0[0] or posedge s1[0]) check_rail(0);
  always @(posedge s0[1] or posedge s1[1]) check_rail(1);
  always @(posedge s0[2] or posedge s1[2]) check_rail(2);
  always @(posedge s0[3] or posedge s1[3]) check_rail(3);
  always @(posedge co0 or posedge co1) check_rail(4);

  integer pair;
  always @(posedge done)
    for (pair = 0; pair < 5; pair = pair + 1)
      if (rails(pair) == 2'b00) fail("done rose before this pair held DATA", pair);

  always @(negedge done)
    if ({s0, s1, co0, co1} != 0) fail("done fell before every output was NULL", 5);

  task present(input integer index);
    begin
      arrived[index] = 1'b1;
      if (index < 4) begin
        if (word[index]) a1[index] = 1'b1; else a0[index] = 1'b1;
      end else if (index < 8) begin
        if (word[index]) b1[index - 4] = 1'b1; else b0[index - 4] = 1'b1;
      end else begin
        if (word[8]) c1 = 1'b1; else c0 = 1'b1;
      end
    end
  endtask

  task wait_for_done(input level);
    integer step;
    begin
      for (step = 0; step < WAIT_STEPS && done !== level; step = step + 1)
        #1;
      if (done !== level) fail("done never settled", 5);
      #1;
      if (ko !== !level) fail("ko is not the inverse of done", 5);
    end
  endtask

  integer order [0:INPUTS - 1];
  integer index, other, swap, count;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    first_seed = seed;
    errors = 0;
    data_wave = 0;
    arrived = 0;
    word = 0;
    {a0, a1, b0, b1, c0, c1} = 0;
    #SETTLE;

    for (count = 0; count < 512; count = count + 1) begin
      // NULL wave
      data_wave = 0;
      {a0, a1, b0, b1, c0, c1} = 0;
      wait_for_done(1'b0);
      if ({s0, s1, co0, co1} != 0) fail("an output stayed DATA after the NULL wave", 5);

      // DATA wave, one input at a time
      word = count;
      arrived = 0;
      data_wave = 1;
      for (index = 0; index < INPUTS; index = index + 1) order[index] = index;
      for (index = INPUTS - 1; index > 0; index = index - 1) begin
        other = {$random(seed)} % (index + 1);
        swap = order[index];
        order[index] = order[other];
        order[other] = swap;
      end
      for (index = 0; index < INPUTS; index = index + 1) begin
        present(order[index]);
        #SETTLE;
      end
      wait_for_done(1'b1);
      if ({co1, s1} != total(word) || {co0, s0} != ~total(word))
        fail("the sum is wrong", 5);
    end

    if (errors != 0) $fatal(1, "ncl_add4 testbench: FAIL, %0d errors", errors);
    $display("ncl_add4 testbench: PASS, 512 words, seed %0d", first_seed);
    $finish;
  end
endmodule
