// Phase and bit sequencer of the charge-programmed filter (alder-tap).
//
// f_ck = n_f (N + 1) f_s = 3 x 7 x f_s = 21 f_s. One sample = three phases phi1..phi3 of seven clock periods.
// In the conversion phase of a DAC, period 0 lets the OTA output settle and periods 1..6 carry one S/T pulse
// pair each, for DAC bits 0..5, LSB first (the paper (Monteiro, Petraglia and Leme), section 3, Fig. 5 and
// Eq. 1-3): S closes Sb (b_i = 1: C_a charged to the input) or Sbn (b_i = 0: C_a discharged), then T shares C_a
// with C_b. SOC (discharge C_b) is the phase before the conversion and EOC (transfer) the phase after it, as for
// C4 of the zero module (SOC phi1, conversion phi2, EOC phi3) and for C0 of the pole module (the paper, section 3,
// Fig. 7). The 2-bit fixed bank (ctrl0, ctrl1) is static per word. Phases are non-overlapping by half a clock: a
// phase rises on the falling edge after the counter enters it and falls on the rising edge that leaves it. S is high in the first half of a period, T in the second half;
// their enables are registered on the opposite edge, so the gated pulses cannot glitch at a count wrap.
//
// Ports (header order = d_cosim order): inputs ck, rst, word[7:0]; outputs phi1 phi2 phi3 soc eoc s_b s_bn t
// ctrl0 ctrl1.
module seq #(parameter CONV = 2)          // conversion phase of this DAC: 1, 2 or 3
  (input  wire       ck,
   input  wire       rst,
   input  wire [7:0] word,                // programmed word: word[7:6] bank, word[5:0] DAC, LSB first
   output wire       phi1, output wire phi2, output wire phi3,
   output wire       soc,  output wire eoc,
   output wire       s_b,  output wire s_bn, output wire t,
   output wire       ctrl0, output wire ctrl1);

  localparam SOCP = (CONV + 1) % 3 + 1;   // phase before CONV (1..3)
  localparam EOCP = CONV % 3 + 1;         // phase after CONV

  reg [1:0] ph;                           // 1..3: current phase (changes on the rising edge)
  reg [2:0] slot;                         // 0..6: clock period inside the phase
  always @(posedge ck or posedge rst)
    if (rst) begin ph <= 2'd1; slot <= 3'd0; end
    else if (slot == 3'd6) begin
      slot <= 3'd0;
      ph <= (ph == 2'd3) ? 2'd1 : ph + 2'd1;
    end else
      slot <= slot + 3'd1;

  // phases: AND of the phase seen since the rising edge and the same delayed to the falling edge
  reg [1:0] ph_n;
  always @(negedge ck or posedge rst)
    if (rst) ph_n <= 2'd0; else ph_n <= ph;
  assign phi1 = (ph == 2'd1) && (ph_n == 2'd1);
  assign phi2 = (ph == 2'd2) && (ph_n == 2'd2);
  assign phi3 = (ph == 2'd3) && (ph_n == 2'd3);
  wire [2:0] phv = {phi3, phi2, phi1};
  assign soc = phv[SOCP - 1];
  assign eoc = phv[EOCP - 1];

  // S/T. The period after the next rising edge carries bit `slot` of the word when this period is slot 0..5 of
  // the conversion phase. S's enable and bit are registered on the falling edge (stable while ck is high), T's
  // enable on the rising edge (stable while ck is low).
  wire next_bit = (ph == CONV) && (slot != 3'd6);
  reg en_s, en_t, bit_s;
  always @(negedge ck or posedge rst)
    if (rst) begin en_s <= 1'b0; bit_s <= 1'b0; end
    else begin en_s <= next_bit; bit_s <= word[slot]; end
  always @(posedge ck or posedge rst)
    if (rst) en_t <= 1'b0; else en_t <= next_bit;
  assign s_b   = en_s & ck & bit_s;
  assign s_bn  = en_s & ck & ~bit_s;
  assign t     = en_t & ~ck;
  assign ctrl0 = word[6];
  assign ctrl1 = word[7];
endmodule
