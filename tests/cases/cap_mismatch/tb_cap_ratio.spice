* Capacitor mismatch reaching cap_cmim: two capacitors of one size, each of two sizes (C_u, 8 x 8 um, and the C0
* halves, 5.62 x 5.62 um), the second pair inside a subcircuit as the xschem netlist places them. @NRUN@ draws
* (setseed @SEED@, one `reset` per draw: the kit's agauss parameters are drawn anew at each reset); per size the
* standard deviation of the ratio of the pair's AC currents. The kit's figure, 1 %.um: sigma(C)/C = 0.01/sqrt(W L)
* in um, so sqrt(2) 0.01/sqrt(W L) for the ratio.
.lib @LIB@ @CAP@
.subckt pair a b1 b2
xc1 a b1 cap_cmim w=5.62u l=5.62u m=1
xc2 a b2 cap_cmim w=5.62u l=5.62u m=1
.ends
va a 0 dc 0 ac 1
xu1 a u1 cap_cmim w=8u l=8u m=1
xu2 a u2 cap_cmim w=8u l=8u m=1
vu1 u1 0 0
vu2 u2 0 0
xp a p1 p2 pair
vp1 p1 0 0
vp2 p2 0 0
.control
set num_threads=1
setseed @SEED@
let n = @NRUN@
let ru = vector(n)
let rp = vector(n)
let k = 0
while k < n
  reset
  ac lin 1 1e6 1e6
  let ru[k] = real(i(vu2) / i(vu1))
  let rp[k] = real(i(vp2) / i(vp1))
  destroy all
  let k = k + 1
end
let mu = mean(ru)
let mp = mean(rp)
let su = sqrt(mean((ru - mu) * (ru - mu)) * n / (n - 1)) * 100
let sp = sqrt(mean((rp - mp) * (rp - mp)) * n / (n - 1)) * 100
let first = ru[0]
echo "RATIO 8x8 sigma_pct $&su mean $&mu first $&first"
echo "RATIO 5.62x5.62 sigma_pct $&sp mean $&mp"
.endc
.end
