`timescale 1ns / 1fs

module sram9t_16x16 (input wire CLK, input wire RE, input wire WE, input wire [3:0] A, input wire [15:0] D,
                     output wire [15:0] Q, inout wire VDD, inout wire VDDA, inout wire VSS);

  // Input timing against CLK's rise: the bounds of the input_setup and
  // input_hold rows, which the input timing bench shows are met at every corner
  localparam real T_SETUP = 0.5;
  localparam real T_HOLD = 0.1;

  logic [15:0] mem [0:15];
  logic [15:0] q_r = 'x;
  assign Q = q_r;

  // PARAMETERS, from the model bench's block runs at one corner
  real vdd_v;           // supply, V
  real t_clk_rden_ns;   // CLK pin 50% to RDEN 50%: clock_gen's read gate and RDEN buffer
  real t_rden_rd_ns;    // RDEN 50% to RD 50%: row driver into 16 read feet and the wordline wire
  real t_rd_on_ns;      // RD 50% to the start of the low read bitline's linear fall
  real i_cell_ua;       // cell read current, read bitline at VDD
  real c_rbl_ff;        // read bitline capacitance that the cell discharges: extracted wire and devices
  real t_clk_read_ns;   // CLK pin 50% to READ 50%
  real t_line_ns;       // READ 50% to SE_IN 50%: the delay line's firing stages
  real t_se_buf_ns;     // SE_IN 50% to SE 50%: clock_gen's SE buffer into 16 columns
  real split_ref_mv;    // split at which the amplifier's delays below are given
  real t_sense_1_ns;    // SE 50% to Q within 10% of VDD, Q rising, at split_ref_mv
  real t_sense_0_ns;    // SE 50% to Q within 10% of VSS, Q falling, at split_ref_mv
  real tau_amp_1_ns;    // the latch's regeneration time constant, Q rising
  real tau_amp_0_ns;    // the latch's regeneration time constant, Q falling
  real t_write_ns;      // CLK pin 50% to the written cell's nodes within 10% of their rails

  localparam int NPARAM = 15;

  // PARAMETER FILE: lines "name = value", every parameter once
  initial begin : load
    reg [8*1024:1] path;
    reg [8*1024:1] line;
    reg [8*64:1] name;
    reg [8*64:1] extra;
    real value;
    integer fd, n, line_no, seen;
    bit [NPARAM-1:0] found;
    found = '0;
    line_no = 0;
    if (!$value$plusargs("sram9t_params=%s", path))
      $fatal(1, "sram9t_16x16: no parameter file, give +sram9t_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "sram9t_16x16: cannot open the parameter file %0s", path);
    while ($fgets(line, fd)) begin
      line_no = line_no + 1;
      n = $sscanf(line, "%s", name);
      if (n > 0) begin
        n = $sscanf(line, "%s = %f%s", name, value, extra);
        if (n != 2)
          $fatal(1, "sram9t_16x16: %0s line %0d is not 'name = number'", path, line_no);
        seen = -1;
        case (name)
          "vdd_v":         begin seen = 0;  vdd_v = value; end
          "t_clk_rden_ns": begin seen = 1;  t_clk_rden_ns = value; end
          "t_rden_rd_ns":  begin seen = 2;  t_rden_rd_ns = value; end
          "t_rd_on_ns":    begin seen = 3;  t_rd_on_ns = value; end
          "i_cell_ua":     begin seen = 4;  i_cell_ua = value; end
          "c_rbl_ff":      begin seen = 5;  c_rbl_ff = value; end
          "t_clk_read_ns": begin seen = 6;  t_clk_read_ns = value; end
          "t_line_ns":     begin seen = 7;  t_line_ns = value; end
          "t_se_buf_ns":   begin seen = 8;  t_se_buf_ns = value; end
          "split_ref_mv":  begin seen = 9;  split_ref_mv = value; end
          "t_sense_1_ns":  begin seen = 10; t_sense_1_ns = value; end
          "t_sense_0_ns":  begin seen = 11; t_sense_0_ns = value; end
          "tau_amp_1_ns":  begin seen = 12; tau_amp_1_ns = value; end
          "tau_amp_0_ns":  begin seen = 13; tau_amp_0_ns = value; end
          "t_write_ns":    begin seen = 14; t_write_ns = value; end
          default:
            $fatal(1, "sram9t_16x16: %0s line %0d names no parameter of the model", path, line_no);
        endcase
        if (found[seen])
          $fatal(1, "sram9t_16x16: %0s line %0d gives a parameter twice", path, line_no);
        found[seen] = 1'b1;
        // every parameter but the foot's lag is positive, and the time
        // constants are zero where the amplifier does not regenerate
        if (seen != 3 && seen != 12 && seen != 13 && !(value > 0.0 && value < 1.0e6))
          $fatal(1, "sram9t_16x16: %0s line %0d holds an impossible value", path, line_no);
        if ((seen == 12 || seen == 13) && !(value >= 0.0 && value < 1.0e6))
          $fatal(1, "sram9t_16x16: %0s line %0d holds an impossible value", path, line_no);
        if (seen == 3 && !(value > -10.0 && value < 10.0))
          $fatal(1, "sram9t_16x16: %0s line %0d holds an impossible value", path, line_no);
      end
    end
    $fclose(fd);
    if (found != '1)
      $fatal(1, "sram9t_16x16: %0s lacks parameters (found mask %b)", path, found);
  end

  // READ PATH, from the CLK edge
  // RDEN:  t_rden = t_clk_rden
  // RD:    t_rd = t_rden + t_rden_rd
  // SE:    t_se = t_clk_read + t_line + t_se_buf
  // split: v_split = (i_cell / c_rbl) (t_se - t_rd - t_rd_on), uA/fF = V/ns
  // Q:     t_q = t_se + t_sense(Q) + tau_amp(Q) ln(split_ref / v_split)
  function automatic real t_rden();                         // RDEN 50%, ns after CLK
    return t_clk_rden_ns;
  endfunction

  function automatic real t_rd();                           // RD 50%
    return t_rden() + t_rden_rd_ns;
  endfunction

  function automatic real t_se();                           // SE 50%
    return t_clk_read_ns + t_line_ns + t_se_buf_ns;
  endfunction

  function automatic real v_split();                        // V, low line's fall at SE
    return i_cell_ua / c_rbl_ff * (t_se() - t_rd() - t_rd_on_ns);
  endfunction

  // CLK edge to Q within 10% of its new rail; 0 where the cells give no split
  function automatic real t_access(input logic bit_value);
    real split_mv;
    split_mv = v_split() * 1.0e3;
    if (!(split_mv > 0.0))
      return 0.0;
    if (bit_value)
      return t_se() + t_sense_1_ns + tau_amp_1_ns * $ln(split_ref_mv / split_mv);
    return t_se() + t_sense_0_ns + tau_amp_0_ns * $ln(split_ref_mv / split_mv);
  endfunction

  // CYCLE STATE
  integer cycle = 0;
  bit cycle_bad = 1'b0;      // a setup or hold violation in the current cycle
  bit cycle_read = 1'b0;     // the cycle may be a read
  bit cycle_write = 1'b0;    // the cycle may be a write
  logic [3:0] cycle_a_other; // the address on the other side of a violation
  realtime t_rise = -1.0e9;
  realtime t_change = -1.0e9;
  logic [3:0] a_before;
  logic re_before, we_before;

  // Input moves: a move inside the hold window spoils the cycle, and starts
  // the read or write that the new values could make, which lands unknown
  always @(A or D or RE or WE) begin
    t_change = $realtime;
    if ($realtime - t_rise < T_HOLD) begin
      cycle_bad = 1'b1;
      cycle_a_other = A;
      if (RE !== 1'b0 && WE !== 1'b1 && !cycle_read) begin
        cycle_read = 1'b1;
        fork finish_read(cycle, A); join_none
      end
      if (WE !== 1'b0 && !cycle_write) begin
        cycle_write = 1'b1;
        fork finish_write(cycle, A, D); join_none
      end
    end
  end

  // the value before each move, for a setup violation's unknown outcome

  logic [3:0] a_now;
  logic re_now, we_now;
  realtime t_a = -1.0e9, t_re = -1.0e9, t_we = -1.0e9;
  always @(A) begin a_before = a_now; a_now = A; t_a = $realtime; end
  always @(RE) begin re_before = re_now; re_now = RE; t_re = $realtime; end
  always @(WE) begin we_before = we_now; we_now = WE; t_we = $realtime; end

  // Edge: its time first, then setup, then the cycle's action
  always @(posedge CLK) begin
    t_rise = $realtime;
    cycle = cycle + 1;
    cycle_a_other = A;
    cycle_bad = ($realtime - t_change < T_SETUP);
    // RE and WE together make a write
    cycle_write = (WE !== 1'b0);
    cycle_read = (RE !== 1'b0) && (WE !== 1'b1);
    // inside the setup window either value of a moving pin may act
    if ($realtime - t_a < T_SETUP) cycle_a_other = a_before;
    if ($realtime - t_re < T_SETUP && re_before !== 1'b0 && we_before !== 1'b1) cycle_read = 1'b1;
    if ($realtime - t_we < T_SETUP && we_before !== 1'b0) cycle_write = 1'b1;
    if ($realtime - t_we < T_SETUP && we_before !== 1'b1 && RE !== 1'b0) cycle_read = 1'b1;
    if (cycle_write)
      fork finish_write(cycle, A, D); join_none
    if (cycle_read)
      fork finish_read(cycle, A); join_none
  end

  task automatic finish_write(input integer id, input logic [3:0] a, input logic [15:0] d);
    #(t_write_ns);
    if (id != cycle || cycle_bad || $isunknown(a)) begin
      if ($isunknown(a) || $isunknown(cycle_a_other)) begin
        for (int word = 0; word < 16; word++) mem[word] = 'x;
      end else begin
        mem[a] = 'x;
        mem[cycle_a_other] = 'x;
      end
    end else begin
      mem[a] = d;
    end
  endtask

  // Bits that read 1 land at the rising access time and bits that read 0 at
  // the falling one; a bit that keeps its value does not move
  task automatic finish_read(input integer id, input logic [3:0] a);
    logic [15:0] word;
    real t1, t0;
    word = $isunknown(a) ? 'x : mem[a];
    t1 = t_access(1'b1);
    t0 = t_access(1'b0);
    if (t1 <= 0.0 || t0 <= 0.0) begin
      q_r = 'x;
    end else if (t1 < t0) begin
      #(t1);
      land(id, word, 1'b1);
      #(t0 - t1);
      land(id, word, 1'b0);
    end else begin
      #(t0);
      land(id, word, 1'b0);
      #(t1 - t0);
      land(id, word, 1'b1);
    end
  endtask

  // The bits of word that read as value reach Q, or 'x after a violation or
  // when the next edge came first
  task automatic land(input integer id, input logic [15:0] word, input logic value);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (id != cycle || cycle_bad)
        q_r[bit_index] = 1'bx;
      else if (word[bit_index] === value)
        q_r[bit_index] = value;
      else if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1)
        q_r[bit_index] = 1'bx;
    end
  endtask

endmodule
