// nashrx wake-up sequencer, 1.2 V domain (sg13g2_stdcell).
//
// clk is the link's 2 MHz chopping clock itself: there is no divider, so the demodulation
// phase is the link's at every wake (design review D1).
//
// pd high (asynchronous): en = 0, hold = short = 1 (hold_n = short_n = 0), ph = 0, rdy = 0,
// counter cleared.
// stopped high (the demodulator's clock watch, asynchronous): the same, but en stays 1, so
// that the gated clock ck keeps running into the watch and the channel re-wakes by itself.
// Release: pd low is synchronised by two flip-flops on clk and raises en; the release of
// stopped is synchronised the same way. A fixed 16 clk cycles (8 us) after en, hold and
// short fall and rdy rises.
// ph is clk gated by hold; the gate's enable is taken on the falling edge, so it changes only
// while clk is low and no runt pulse reaches the demodulator. ck is clk gated by en, so that in
// power-down nothing switches on the 3.3 V side (second review, case 3).
// code is registered on the falling edge of clk and so applied at a half-period boundary.
// su[3:1] order the analog start-up after en (the PGA's tails, the plate bias's preset, the
// PGA's input and link ties): each rises a fixed count of clk after en and falls only with pd.
`timescale 1ns / 1ps

module nashrx_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic       stopped,
    input  logic [2:0] code,
    output logic       ph,
    output logic       ck,
    output logic       en,
    output logic       hold_n,
    output logic       short_n,
    output logic [2:0] g,
    output logic [3:1] su,
    output logic       rdy
);
  localparam int unsigned HOLD_CYCLES = 16;

  // power-down release: two flip-flops on clk, cleared by pd
  logic pd_s1, pd_s2;
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      pd_s1 <= 1'b0;
      pd_s2 <= 1'b0;
    end else begin
      pd_s1 <= 1'b1;
      pd_s2 <= pd_s1;
    end
  end
  assign en = pd_s2;

  // analog start-up phases: not cleared by stopped, since the channel stays biased through a
  // clock stop
  logic [2:0] scount;
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      scount <= '0;
      su     <= '0;
    end else if (en) begin
      if (scount != 3'd7) scount <= scount + 3'd1;
      if (scount == 3'd2) su[1] <= 1'b1;  // 3 cycles after en: the PGA's tails ramp up
      if (scount == 3'd3) su[2] <= 1'b1;  // 4: the plate bias's sink preset lets go
      if (scount == 3'd6) su[3] <= 1'b1;  // 7: the PGA's ties and servo preset let go
    end
  end

  // run: en and no stopped clock, the release of stopped synchronised likewise
  logic halt;
  assign halt = pd | stopped;
  logic run_s1, run_s2;
  always_ff @(posedge clk or posedge halt) begin
    if (halt) begin
      run_s1 <= 1'b0;
      run_s2 <= 1'b0;
    end else begin
      run_s1 <= pd_s2;
      run_s2 <= run_s1;
    end
  end

  // fixed hold count from the release
  logic [4:0] count;
  logic       done;
  always_ff @(posedge clk or posedge halt) begin
    if (halt) begin
      count <= '0;
      done  <= 1'b0;
    end else if (run_s2 && !done) begin
      if (count == 5'(HOLD_CYCLES - 3)) done <= 1'b1;
      count <= count + 5'd1;
    end
  end
  // two cycles of the count sit in the run synchroniser, so done rises HOLD_CYCLES after en

  // hold and short leave active low: their level shifters' weak pull-downs take the
  // complement low when vddl is absent, so that hold and short are high on the 3.3 V side (D7)
  assign hold_n  = done;
  assign short_n = done;
  assign rdy     = done;

  // demodulation clock gate: enable taken while clk is low
  logic ph_en;
  always_ff @(negedge clk or posedge halt) begin
    if (halt) ph_en <= 1'b0;
    else ph_en <= done;
  end
  assign ph = clk & ph_en;

  // watch clock: clk gated by en (en changes just after a rising edge, so ck loses at most the
  // start of one high phase and makes no runt)
  assign ck = clk & en;

  // gain code, applied at the falling edge
  always_ff @(negedge clk or posedge pd) begin
    if (pd) g <= 3'd0;
    else g <= code;
  end
endmodule
