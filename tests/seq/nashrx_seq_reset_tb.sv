// nashrx_seq reset in Icarus: every output bit known after pd or por, clock running or held
`timescale 1ns / 1ps

module nashrx_seq_reset_tb;
  localparam realtime HALF = 250.0;
  localparam int NDUT = 4;

  // the flip-flops start unknown: nothing is driven before the clear
  logic clk_run = 1'b0;
  always #(HALF) clk_run = ~clk_run;

  logic [NDUT-1:0] clk, pd, por, stopped;
  logic [2:0] code;
  wire [11:0] out[NDUT];

  // 0: pd, clock running; 1: pd, clock held low; 2: por, clock running; 3: por, clock held high
  assign clk = {1'b1, clk_run, 1'b0, clk_run};

  for (genvar i = 0; i < NDUT; i++) begin : u
    wire ph, ck, en, hold_n, short_n, rdy;
    wire [2:0] g;
    wire [3:1] su;
    nashrx_seq dut (
        .clk(clk[i]), .pd(pd[i]), .por(por[i]), .stopped(stopped[i]), .code(code), .ph(ph),
        .ck(ck), .en(en), .hold_n(hold_n), .short_n(short_n), .g(g), .su(su), .rdy(rdy)
    );
    assign out[i] = {ph, ck, en, hold_n, short_n, g, su, rdy};
  end

  string label[NDUT] = '{"pd, clock running", "pd, clock held low", "por, clock running",
                         "por, clock held high"};
  string bit_name[12] = '{"rdy", "su1", "su2", "su3", "g0", "g1", "g2", "short_n", "hold_n", "en",
                          "ck", "ph"};
  int unknown = 0;
  int checks = 0;

  task automatic check(input string when);
    for (int i = 0; i < NDUT; i++) begin
      checks++;
      for (int b = 0; b < 12; b++)
        if (out[i][b] !== 1'b0 && out[i][b] !== 1'b1) begin
          unknown++;
          $display("unknown %s after %s (%s) at %.0f ns: %b", bit_name[b], when, label[i],
                   $realtime, out[i][b]);
        end
    end
  endtask

  initial begin
    code = 3'b101;
    stopped = 4'b1010;  // the clock watch sees the held clocks
    #20;
    pd  = 4'b0011;
    por = 4'b1100;
    #1000 check("the clear");
    pd  = 4'b0000;
    por = 4'b0000;
    #20000 check("the release");
    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
