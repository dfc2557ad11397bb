// Production test of the modulator. With TEST high the input resistors' mid-points sit at VCM,
// so a good part converts zero and gives close to 512 ones in 1,024 clocks. Once RUN and the
// synchronised TEST are both high we let the loop settle for 128 clocks, count the ones of BS over
// the next 1,024 and raise TEST_DONE, with TEST_FAIL when the count lies outside 500 to 524. The
// result holds until TEST falls. RUN low clears everything, so EN low is our reset.
module dobex_test (
  input  logic CLK,
  input  logic RUN,
  input  logic TEST,
  input  logic BS,
  output logic TEST_DONE,
  output logic TEST_FAIL
);

  localparam int SETTLE_CLOCKS = 128;
  localparam int COUNT_CLOCKS = 1024;
  localparam int MIN_ONES = 500;
  localparam int MAX_ONES = 524;

  logic test_meta, test_sync;
  logic settled;
  logic [9:0] clocks;
  logic [10:0] ones;
  logic [10:0] total;
  logic active;

  // TEST synchroniser
  // RUN is asserted asynchronously by EN and released by the clock generator's own
  // synchroniser after a rising CLK edge, so it serves as the asynchronous clear here.
  always_ff @(posedge CLK or negedge RUN)
    if (!RUN) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= TEST;
      test_sync <= test_meta;
    end

  assign active = RUN & test_sync;
  assign total = ones + 11'(BS);

  // settle, count, hold
  always_ff @(posedge CLK or negedge RUN)
    if (!RUN) begin
      settled <= 1'b0;
      clocks <= '0;
      ones <= '0;
      TEST_DONE <= 1'b0;
      TEST_FAIL <= 1'b0;
    end else if (!active) begin
      settled <= 1'b0;
      clocks <= '0;
      ones <= '0;
      TEST_DONE <= 1'b0;
      TEST_FAIL <= 1'b0;
    end else if (!TEST_DONE) begin
      clocks <= clocks + 10'd1;
      if (!settled) begin
        if (clocks == 10'(SETTLE_CLOCKS - 1)) begin
          settled <= 1'b1;
          clocks <= '0;
        end
      end else begin
        ones <= total;
        if (clocks == 10'(COUNT_CLOCKS - 1)) begin
          TEST_DONE <= 1'b1;
          TEST_FAIL <= total < 11'(MIN_ONES) || total > 11'(MAX_ONES);
        end
      end
    end

endmodule
