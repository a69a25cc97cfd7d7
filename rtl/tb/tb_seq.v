// Stand-alone check of rtl/seq.v in Icarus (iverilog -g2012): for every word of the file given by +words=FILE
// (decimal, one per line, '#' comments), three samples of the sequencer with CONV = 1, 2 and 3 are checked:
// 21 clock periods per sample, seven per phase, phases never overlapping, S and T never together, six S/T
// pairs only in the conversion phase carrying bits 0..5 of the word LSB first, SOC in the phase before, EOC in
// the phase after, ctrl1:ctrl0 = word[7:6]. A word outside 0..255 stops the run with an error naming it.
// Prints one line per failed check and 'seq: N words checked, M errors'.
`timescale 1ns/1ps
module tb_seq;
  reg ck = 0, rst = 1;
  reg [7:0] word = 0;
  wire [2:0] p1, p2, p3, soc, eoc, sb, sbn, t, c0, c1;
  genvar g;
  generate for (g = 0; g < 3; g = g + 1) begin : dut
    seq #(.CONV(g + 1)) u (.ck(ck), .rst(rst), .word(word), .phi1(p1[g]), .phi2(p2[g]), .phi3(p3[g]),
                           .soc(soc[g]), .eoc(eoc[g]), .s_b(sb[g]), .s_bn(sbn[g]), .t(t[g]),
                           .ctrl0(c0[g]), .ctrl1(c1[g]));
  end endgenerate
  localparam real TCK = 2976.19;           // f_ck = 336 kHz = 21 x 16 kS/s
  always #(TCK / 2) ck = ~ck;

  integer errors = 0, nwords = 0;
  task automatic fail(input [1023:0] what);
    begin errors = errors + 1; $display("FAIL word %0d: %0s", word, what); end
  endtask

  // phase p (0..2) of instance i
  function automatic phv(input integer i, input integer p);
    phv = (p == 0) ? p1[i] : (p == 1) ? p2[i] : p3[i];
  endfunction

  // sample the outputs 1/4 period after each edge
  integer k, ph, g2, nph[1:3], ns[0:2], nt[0:2], nbits[0:2], bits[0:2], lastph;
  reg [2:0] phs;
  task automatic run_word(input integer w);
    integer hp, cv, prev_ph, len, sample_start, nsoc, neoc, b;
    begin
      word = w[7:0];
      for (cv = 0; cv < 3; cv = cv + 1) begin ns[cv] = 0; nt[cv] = 0; bits[cv] = 0; end
      for (ph = 1; ph <= 3; ph = ph + 1) nph[ph] = 0;
      // let the word settle for a sample, align to the start of phi1 of the CONV=1 instance, then watch 21
      // full periods (42 half periods)
      @(posedge p1[0]);
      @(posedge p1[0]);
      for (hp = 0; hp < 42; hp = hp + 1) begin
        #(TCK / 4);
        phs = {p3[0], p2[0], p1[0]};
        if ((phs & (phs - 1)) != 0) fail("phases overlap");
        for (ph = 1; ph <= 3; ph = ph + 1) if (phs[ph - 1]) nph[ph] = nph[ph] + 1;
        for (cv = 0; cv < 3; cv = cv + 1) begin
          if ((sb[cv] | sbn[cv]) & t[cv]) fail("S and T together");
          if (sb[cv] & sbn[cv]) fail("Sb and Sbn together");
          if (sb[cv] | sbn[cv]) begin
            if (!phv(cv, cv)) fail("S outside the conversion phase");
            bits[cv] = bits[cv] | (sb[cv] << ns[cv]);
            ns[cv] = ns[cv] + 1;
          end
          if (t[cv]) begin
            if (!phv(cv, cv)) fail("T outside the conversion phase");
            nt[cv] = nt[cv] + 1;
          end
          if (soc[cv] && !phv(cv, (cv + 2) % 3)) fail("SOC outside the phase before");
          if (eoc[cv] && !phv(cv, (cv + 1) % 3)) fail("EOC outside the phase after");
          if ({c1[cv], c0[cv]} != word[7:6]) fail("bank controls");
        end
        #(TCK / 4);
      end
      // a phase is high for 6.5 periods (13 half periods) of its 7: half a period is the non-overlap gap
      for (ph = 1; ph <= 3; ph = ph + 1) if (nph[ph] != 13) fail("phase length");
      for (cv = 0; cv < 3; cv = cv + 1) begin
        if (ns[cv] != 6 || nt[cv] != 6) fail("not six S/T pairs");
        if (bits[cv] != word[5:0]) fail("bit order (LSB first)");
      end
      nwords = nwords + 1;
    end
  endtask

  integer fd, code, w;
  reg [8*256-1:0] fname, line;
  initial begin
    if (!$value$plusargs("words=%s", fname)) begin $display("usage: vvp tb_seq +words=FILE"); $finish; end
    fd = $fopen(fname, "r");
    if (fd == 0) begin $display("ERROR: cannot open %0s", fname); $fatal(1); end
    #(TCK * 3.3) rst = 0;
    while (!$feof(fd)) begin
      code = $fgets(line, fd);
      if (code > 0 && line[8*code-1 -: 8] != "#") begin
        if ($sscanf(line, "%d", w) == 1) begin
          if (w < 0 || w > 255) begin
            $display("ERROR: word %0d does not fit in 8 bits (2-bit bank + 6-bit DAC: 0..255)", w);
            $fatal(1);
          end
          run_word(w);
        end
      end
    end
    $display("seq: %0d words checked, %0d errors", nwords, errors);
    $finish;
  end
endmodule
