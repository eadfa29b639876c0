`timescale 1ns / 1fs
// Cases of the model's own behaviour, chosen by +case=NAME
module model_bench;
  reg CLK = 1'b0;
  reg RE = 1'b0;
  reg WE = 1'b0;
  reg [3:0] A = 4'd0;
  reg [15:0] D = 16'h0000;
  wire [15:0] Q;
  realtime t_q = -1.0;
  reg [8*32:1] name;
  integer word;
  sram9t_16x16 dut (.CLK(CLK), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(), .VDDA(), .VSS());
  always @(Q[0]) t_q = $realtime;

  // one cycle: edge at 2 ns, CLK falls at 7 ns
  task cycle;
    begin
      #(2.0 - $realtime) CLK = 1'b1;
      #5.0 CLK = 1'b0;
    end
  endtask

  // a second cycle: edge at 10 ns, CLK falls at 15 ns
  task cycle_two;
    begin
      #(10.0 - $realtime) CLK = 1'b1;
      #5.0 CLK = 1'b0;
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "model_bench: no +case");
    for (word = 0; word < 16; word = word + 1)
      dut.mem[word] = (word % 2 == 0) ? 16'hffff : 16'h0000;
    #1.0 $display("q_before = %b", Q[0]);
    case (name)
      "read": begin
        RE = 1'b1;
        cycle;
        $display("q = %b", Q[0]);
        $display("access_ns = %.6f", t_q - 2.0);
      end
      "read_zero": begin
        RE = 1'b1;
        A = 4'd15;
        cycle;
        $display("q = %b", Q[0]);
        $display("access_ns = %.6f", t_q - 2.0);
      end
      "hold": begin
        RE = 1'b1;
        fork cycle; #1.05 A = 4'd1; join
        $display("q = %b", Q[0]);
      end
      "hold_same_step": begin
        RE = 1'b1;
        fork cycle; #1.0 A = 4'd1; join
        $display("q = %b", Q[0]);
      end
      "hold_idle": begin
        RE = 1'b1;
        cycle;
        $display("q_read = %b", Q[0]);
        #1.0 RE = 1'b0;
        fork cycle_two; #(10.05 - $realtime) RE = 1'b1; join
        $display("q = %b", Q[0]);
      end
      "hold_met": begin
        RE = 1'b1;
        fork cycle; #1.2 A = 4'd1; join
        $display("q = %b", Q[0]);
      end
      "setup": begin
        RE = 1'b1;
        fork cycle; #0.7 A = 4'd2; join
        $display("q = %b", Q[0]);
      end
      "write": begin
        RE = 1'b1;
        WE = 1'b1;
        A = 4'd3;
        D = 16'h1234;
        fork cycle; #(2.0 + dut.t_write_ns - 1.0 - 0.01) $display("early = %h", dut.mem[3]); join
        $display("late = %h", dut.mem[3]);
        $display("q = %b", Q[0]);
      end
      "write_hold": begin
        WE = 1'b1;
        A = 4'd3;
        D = 16'h1234;
        fork cycle; #1.05 D = 16'h4321; join
        $display("late = %h", dut.mem[3]);
        $display("other = %h", dut.mem[4]);
      end
      default: $fatal(1, "model_bench: unknown case");
    endcase
    $finish;
  end
endmodule
