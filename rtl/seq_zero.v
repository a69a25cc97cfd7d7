// Sequencer of the zero module (fir_zero): rtl/seq.v with CONV = 2 (C4: SOC in phi1, conversion in phi2, EOC in
// phi3) plus the rotation of the three hold capacitors H0..H2 of the module (docs/hand-analysis.md, section 1).
//
// Sample n (m = n mod 3): H[m] samples x(n) in phi1 (smp_m); the OTA reads x(n-2) from H[(m+1) mod 3] in phi1
// and x(n-1) from H[(m+2) mod 3] in phi2 (rd_k). smp and rd are phi1/phi2 gated by m, so they keep the phases'
// non-overlap. m steps on the rising edge that ends phi3 (the seventh rising edge seen with phi3 high), half a
// period before phi1 rises. Everything is clocked by ck: a derived clock (phi3) would make Verilator put it first
// in the port list that d_cosim reads (measured: phi3 became the first output).
//
// Ports (header order = d_cosim order): inputs ck, rst, word[7:0]; outputs phi1 phi2 phi3 s_b s_bn t ctrl0 ctrl1
// smp0 smp1 smp2 rd0 rd1 rd2.
module seq_zero
  (input  wire       ck,
   input  wire       rst,
   input  wire [7:0] word,
   output wire       phi1, output wire phi2, output wire phi3,
   output wire       s_b,  output wire s_bn, output wire t,
   output wire       ctrl0, output wire ctrl1,
   output wire       smp0, output wire smp1, output wire smp2,
   output wire       rd0,  output wire rd1,  output wire rd2);

  wire soc, eoc;                           // = phi1, phi3 for CONV = 2 (the module uses the phases)
  seq #(.CONV(2)) u_seq (.ck(ck), .rst(rst), .word(word), .phi1(phi1), .phi2(phi2), .phi3(phi3),
                         .soc(soc), .eoc(eoc), .s_b(s_b), .s_bn(s_bn), .t(t), .ctrl0(ctrl0), .ctrl1(ctrl1));

  reg [1:0] m;                             // sample index mod 3
  reg [2:0] n3;                            // rising edges seen with phi3 high (phi3 is high for 6.5 periods)
  always @(posedge ck or posedge rst)
    if (rst) begin m <= 2'd0; n3 <= 3'd0; end
    else if (phi3) begin
      if (n3 == 3'd6) begin n3 <= 3'd0; m <= (m == 2'd2) ? 2'd0 : m + 2'd1; end
      else n3 <= n3 + 3'd1;
    end

  wire [2:0] sel  = {m == 2'd2, m == 2'd1, m == 2'd0};        // H[m]
  wire [2:0] sel1 = {sel[1], sel[0], sel[2]};                 // H[(m+1) mod 3]: holds x(n-2)
  wire [2:0] sel2 = {sel[0], sel[2], sel[1]};                 // H[(m+2) mod 3]: holds x(n-1)
  wire [2:0] smp = sel & {3{phi1}};
  wire [2:0] rd  = (sel1 & {3{phi1}}) | (sel2 & {3{phi2}});
  assign {smp2, smp1, smp0} = smp;
  assign {rd2, rd1, rd0} = rd;
endmodule
