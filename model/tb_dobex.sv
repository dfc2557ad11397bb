// DOBEX model testbench: DC or coherent tone in, one decision a line out

`timescale 1ps/1fs

module tb_dobex;
  logic clk = 0;
  logic en = 0;
  logic test = 0;
  logic bs, run;

  dobex_model dut (.clk(clk), .en(en), .test(test), .bs(bs), .run(run));

  real fs, full_scale, dc, amplitude, half_ps, frequency, now_s;
  integer clocks, tone_bin, record, fd, written;
  string out_file;
  bit tone;

  initial begin
    if (!$value$plusargs("fs=%f", fs)) fs = 38.4e6;
    if (!$value$plusargs("full_scale=%f", full_scale)) full_scale = 0.8;
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "tb_dobex: give +clocks=N");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb_dobex: give +out=FILE");
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    tone = $value$plusargs("tone_dbfs=%f", amplitude);
    if (tone) begin
      if (!$value$plusargs("tone_bin=%d", tone_bin) || !$value$plusargs("record=%d", record))
        $fatal(1, "tb_dobex: a tone needs +tone_bin and +record");
      amplitude = full_scale * 10.0 ** (amplitude / 20.0);
      frequency = tone_bin * fs / record;
    end
    if ($test$plusargs("test")) test = 1;
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "tb_dobex: cannot write %s", out_file);
    written = 0;
    half_ps = 0.5e12 / fs;
    dut.vin = dc * full_scale;
    #100 en = 1;
  end

  // rising edges at k/fs from k = 1, as on the transistor bench. A $fatal of the model at time
  // zero can stop the set-up above before half_ps is set, so the clock waits for it rather than
  // spinning at zero period, which would keep Icarus from ever finishing.
  initial begin
    wait (half_ps > 0.0);
    #(2.0 * half_ps);
    forever begin
      clk = 1;
      #(half_ps);
      clk = 0;
      #(half_ps);
    end
  end

  // input for the coming period, taken at its middle
  always @(negedge clk) begin
    if (tone) begin
      now_s = $realtime * 1.0e-12;
      dut.vin = amplitude * $sin(6.283185307179586 * frequency * (now_s + 1.0 / fs));
    end
  end

  // the decision of the last rising edge, from the first edge after EN
  always @(negedge clk) begin
    #1;
    if (en) begin
      $fwrite(fd, "%0d\n", bs);
      written = written + 1;
      if (written == clocks) begin
        $fclose(fd);
        $finish;
      end
    end
  end
endmodule
