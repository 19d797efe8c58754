// ============================================================================
// logic_tb.sv   command-driven testbench of the readout
// ============================================================================
// Runs the commands of +stimulus=FILE, three integers a line, and writes what
// the readout does to +log=FILE for montane/logic.py to judge. Cycle k is the
// k-th rising clock edge; inputs change on falling edges.
//
//   op  a        b        action
//   0   -        -        end
//   1   addr     data     register write, one clock
//   2   addr     -        register read, one clock
//   3   code     gap      conversion, one clock, then gap idle clocks
//   4   clocks   -        idle
//   5   pre      limit    after pre clocks, poll STATUS until busy falls
//   6   target   value    once busy is seen, write register target (0-15)
//                         or convert value (target 16), then read STATUS
//   7   latency  settle   ADC model, in clocks
//   8   case     -        case marker
//   9   clocks   -        reset held for clocks, then the unknown check;
//                         marks the cycle of the release
//   10  -        -        mark the cycle
//   11  clocks   -        idle until mark + clocks
//
// The ADC model samples latency clocks before adc_valid. A sample taken while
// pd is high, or within settle clocks of reset, a fall of pd or a change of
// range_hg, gives code 0 (off) or 4095 (settling) in place of the command's.
`timescale 1ns / 1ps

module logic_tb;

  localparam int PERIOD      = 20;
  localparam int RESET_CHECK = 4;     // clocks after release before the check

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b0;
  logic        reg_we     = 1'b0;
  logic [3:0]  reg_addr   = 4'd0;
  logic [15:0] reg_wdata  = 16'd0;
  logic [15:0] reg_rdata;
  logic [11:0] adc_code   = 12'd0;
  logic        adc_valid  = 1'b0;
  logic        range_hg;
  logic        pd;
  logic [15:0] temp;
  logic        temp_valid;

  readout dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .adc_code   (adc_code),
    .adc_valid  (adc_valid),
    .range_hg   (range_hg),
    .pd         (pd),
    .temp       (temp),
    .temp_valid (temp_valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  integer log_file;
  integer stimulus;
  bit     running   = 1'b0;
  bit     adc_bad   = 1'b0;
  integer latency   = 0;
  integer settle    = 0;
  integer last_power = 0;
  integer last_range = 0;
  integer mark      = 0;
  logic   seen_range = 1'b0;
  logic   seen_pd    = 1'b0;

  // Cycle sampled at the next rising edge, read on a falling edge
  function automatic integer next_cycle();
    return $time / PERIOD;
  endfunction

  // --------------------------------------------------------------------------
  // Monitor
  // --------------------------------------------------------------------------
  integer cycle;

  always @(posedge clk) begin
    cycle = ($time - PERIOD / 2) / PERIOD;
    if (running) begin
      if (reg_we)
        $fdisplay(log_file, "W %0d %0d %h", cycle, reg_addr, reg_wdata);
      if (adc_valid)
        $fdisplay(log_file, "C %0d %0d %0d", cycle, adc_code, adc_bad);
      if (temp_valid !== 1'b0)
        $fdisplay(log_file, "V %0d %h %b", cycle, temp, temp_valid);
      if (range_hg !== seen_range || pd !== seen_pd) begin
        $fdisplay(log_file, "O %0d %b %b", cycle, range_hg, pd);
        if (range_hg !== seen_range)
          last_range = cycle;
        if (seen_pd === 1'b1 && pd !== 1'b1)
          last_power = cycle;
        seen_range = range_hg;
        seen_pd    = pd;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------
  function automatic integer unknown_bits(input logic [15:0] value, input integer width);
    integer count;
    count = 0;
    for (int b = 0; b < width; b++)
      if (value[b] === 1'bx || value[b] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic check_unknown(input integer phase);
    integer cycle;
    cycle = next_cycle();
    for (int a = 0; a < 16; a++) begin
      reg_addr = a[3:0];
      @(posedge clk);
      $fdisplay(log_file, "U %0d %0d rdata%0d %0d %h", cycle, phase, a, unknown_bits(reg_rdata, 16), reg_rdata);
      @(negedge clk);
    end
    $fdisplay(log_file, "U %0d %0d temp %0d %h", cycle, phase, unknown_bits(temp, 16), temp);
    $fdisplay(log_file, "U %0d %0d temp_valid %0d %b", cycle, phase, unknown_bits({15'd0, temp_valid}, 1), temp_valid);
    $fdisplay(log_file, "U %0d %0d range_hg %0d %b", cycle, phase, unknown_bits({15'd0, range_hg}, 1), range_hg);
    $fdisplay(log_file, "U %0d %0d pd %0d %b", cycle, phase, unknown_bits({15'd0, pd}, 1), pd);
    reg_addr = 4'd0;
  endtask

  // Reset held for clocks; unknown check during reset (phase 0) and after (1)
  task automatic apply_reset(input integer clocks);
    running = 1'b0;
    reg_we = 1'b0;
    adc_valid = 1'b0;
    rst_n = 1'b0;
    repeat (clocks) @(negedge clk);
    check_unknown(0);
    rst_n = 1'b1;
    last_power = next_cycle();
    last_range = next_cycle();
    mark = next_cycle();
    $fdisplay(log_file, "X %0d", next_cycle());
    repeat (RESET_CHECK) @(negedge clk);
    check_unknown(1);
    seen_range = range_hg;
    seen_pd    = pd;
    running = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Bus and ADC
  // --------------------------------------------------------------------------
  task automatic write_register(input integer addr, input integer data);
    reg_we    = 1'b1;
    reg_addr  = addr[3:0];
    reg_wdata = data[15:0];
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input integer addr, output logic [15:0] value);
    reg_addr = addr[3:0];
    @(posedge clk);
    value = reg_rdata;
    @(negedge clk);
  endtask

  task automatic convert(input integer code);
    integer sample;
    sample = next_cycle() - latency;
    adc_bad = 1'b1;
    if (pd !== 1'b0 || sample < last_power + settle)
      adc_code = 12'd0;
    else if (sample < last_range + settle)
      adc_code = 12'd4095;
    else begin
      adc_code = code[11:0];
      adc_bad  = 1'b0;
    end
    adc_valid = 1'b1;
    @(negedge clk);
    adc_valid = 1'b0;
  endtask

  task automatic poll_busy(input integer pre, input integer limit);
    logic [15:0] status;
    integer waited;
    waited = 0;
    repeat (pre) @(negedge clk);
    reg_addr = 4'd12;
    forever begin
      @(posedge clk);
      status = reg_rdata;
      if (status[1] === 1'b0 || waited >= limit)
        break;
      waited++;
      @(negedge clk);
    end
    $fdisplay(log_file, "P %0d %h %0d", ($time - PERIOD / 2) / PERIOD, status,
              status[1] === 1'b0 ? waited : -1);
    @(negedge clk);
  endtask

  // Busy must be seen at cycle s and again at s + 2, so the action at s + 1
  // fell inside it
  task automatic while_busy(input integer target, input integer value);
    logic [15:0] status;
    integer seen, action;
    seen = -1;
    reg_addr = 4'd12;
    for (int k = 0; k < 64; k++) begin
      @(posedge clk);
      status = reg_rdata;
      @(negedge clk);
      if (status[1] === 1'b1) begin
        seen = next_cycle() - 1;
        break;
      end
    end
    if (seen < 0) begin
      $fdisplay(log_file, "Q -1 -1 -1 %h", status);
    end else begin
      action = next_cycle();
      if (target < 16)
        write_register(target, value);
      else
        convert(value);
      reg_addr = 4'd12;
      @(posedge clk);
      status = reg_rdata;
      @(negedge clk);
      $fdisplay(log_file, "Q %0d %0d %0d %h", seen, action, action + 1, status);
    end
  endtask

  // --------------------------------------------------------------------------
  // Command loop
  // --------------------------------------------------------------------------
  initial begin
    string stimulus_path, log_path;
    integer op, a, b, fields;
    logic [15:0] value;

    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("log=%s", log_path)) begin
      $display("logic_tb: +stimulus=FILE and +log=FILE are needed");
      $finish;
    end
    stimulus = $fopen(stimulus_path, "r");
    log_file = $fopen(log_path, "w");
    if (stimulus == 0 || log_file == 0) begin
      $display("logic_tb: cannot open the stimulus or the log");
      $finish;
    end

    @(negedge clk);
    apply_reset(4);
    forever begin
      fields = $fscanf(stimulus, "%d %d %d\n", op, a, b);
      if (fields != 3) begin
        $fdisplay(log_file, "F %0d", next_cycle());
        break;
      end
      case (op)
        0:  begin
              $fdisplay(log_file, "E %0d", next_cycle());
              break;
            end
        1:  write_register(a, b);
        2:  begin
              read_register(a, value);
              $fdisplay(log_file, "R %0d %0d %h", next_cycle() - 1, a, value);
            end
        3:  begin
              convert(a);
              repeat (b) @(negedge clk);
            end
        4:  repeat (a) @(negedge clk);
        5:  poll_busy(a, b);
        6:  while_busy(a, b);
        7:  begin
              latency = a;
              settle  = b;
            end
        8:  $fdisplay(log_file, "M %0d %0d", next_cycle(), a);
        9:  apply_reset(a);
        10: mark = next_cycle();
        11: begin
              if (next_cycle() > mark + a)
                $fdisplay(log_file, "L %0d %0d", next_cycle(), mark + a);
              while (next_cycle() < mark + a)
                @(negedge clk);
            end
        default: begin
              $fdisplay(log_file, "F %0d", next_cycle());
              break;
            end
      endcase
    end
    $fclose(log_file);
    $finish;
  end

endmodule
