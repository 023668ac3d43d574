// Output logic on a vector file

`timescale 1ns / 1ps

module output_logic_vectors_tb;

  logic       OCK = 1'b0;
  logic       RST_B;
  logic [3:0] G = '0;
  logic       V = 1'b0;
  wire  [3:0] D;
  wire        DCLK;

  int period_ps, reset_change_ps, row_valid_ps, ock_rise_ps, row_precharge_ps, read_ps, ock_fall_ps;
  logic       reset_list[$];
  logic [3:0] word_list[$];
  logic       valid_list[$];

  output_logic dut (.OCK, .RST_B, .G, .V, .D, .DCLK);

  task automatic wait_until(int cycle, int offset_ps);
    realtime target;
    target = (cycle * period_ps + offset_ps) / 1000.0;
    if (target > $realtime)
      #(target - $realtime);
  endtask

  // read the schedule and the vectors
  initial begin
    string path;
    int file;
    int reset_b, word, valid;
    if (!$value$plusargs("vectors=%s", path)
        || !$value$plusargs("period_ps=%d", period_ps)
        || !$value$plusargs("reset_change_ps=%d", reset_change_ps)
        || !$value$plusargs("row_valid_ps=%d", row_valid_ps)
        || !$value$plusargs("ock_rise_ps=%d", ock_rise_ps)
        || !$value$plusargs("row_precharge_ps=%d", row_precharge_ps)
        || !$value$plusargs("read_ps=%d", read_ps)
        || !$value$plusargs("ock_fall_ps=%d", ock_fall_ps))
      $fatal(1, "missing plusarg: vectors and the seven schedule times are needed");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "can't open %s", path);
    while ($fscanf(file, "%h %h %h\n", reset_b, word, valid) == 3) begin
      reset_list.push_back(reset_b[0]);
      word_list.push_back(word[3:0]);
      valid_list.push_back(valid[0]);
    end
    $fclose(file);
    if (reset_list.size() == 0)
      $fatal(1, "no vectors in %s", path);
    $display("vectors = %0d", reset_list.size());

    // drive each signal on its own schedule
    RST_B = reset_list[0];
    fork
      for (int cycle = 0; cycle < reset_list.size(); cycle++) begin
        wait_until(cycle, reset_change_ps);
        RST_B = reset_list[cycle];
      end
      for (int cycle = 0; cycle < reset_list.size(); cycle++) begin
        wait_until(cycle, row_valid_ps);
        G = word_list[cycle];
        V = valid_list[cycle];
        wait_until(cycle, row_precharge_ps);
        G = '0;
        V = 1'b0;
      end
      for (int cycle = 0; cycle < reset_list.size(); cycle++) begin
        wait_until(cycle, ock_rise_ps);
        OCK = 1'b1;
        wait_until(cycle, ock_fall_ps);
        OCK = 1'b0;
      end
      for (int cycle = 0; cycle < reset_list.size(); cycle++) begin
        wait_until(cycle, read_ps);
        $display("code %0d %b", cycle, D);
      end
    join
    $finish;
  end

endmodule
