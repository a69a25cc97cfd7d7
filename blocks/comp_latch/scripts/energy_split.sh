#!/bin/bash
# energy_split.sh DUT [MOS TEMP VDD] (env CAPC = cap section): VDD charge per pmos source (fC), tb_power stimulus,
# over 0.5-3.9 us (decision) and 3.9-5 us (reset edge); the pmos are the only path from VDD. For analysis only.
export PDK_ROOT=${PDK_ROOT:?set PDK_ROOT to the folder holding ihp-sg13g2} PDK=ihp-sg13g2 OMP_NUM_THREADS=1
dut=$1; mos=${2:-mos_tt}; temp=${3:-27}; vdd=${4:-3.3}
d=$(mktemp -d split_XXXX); cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d/
awk '/^X.*sg13_hv_pmos/ && $2=="vdd" {nm=$1; $2="vdd_" nm; print; print "Vs_" nm " vdd vdd_" nm " 0"; next} /^X.*sg13_hv_pmos/ && $4=="vdd" {nm=$1; $4="vdd_" nm; print; print "Vs_" nm " vdd vdd_" nm " 0"; next} {print}' $dut > $d/dut.spice
meas=""; for v in $(awk '/^Vs_/{print $1}' $d/dut.spice); do l=$(echo $v | tr A-Z a-z); meas="$meas
meas tran e_${v#Vs_} integ i(v.x1.$l) from=0.5u to=3.9u
meas tran r_${v#Vs_} integ i(v.x1.$l) from=3.9u to=5u"; done
cat > $d/run.spice <<EOD
.lib cornerMOShv.lib $mos
.lib cornerCAP.lib ${CAPC:-cap_typ}
.include dut.spice
.temp $temp
vdd vdd 0 $vdd
vp inp 0 1.6505
vn inn 0 1.6495
vck clk 0 pulse(0 $vdd 1u 1n 1n 2.98u 62.5u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
.ic v(q)=0 v(qb)=$vdd
.option method=gear reltol=1e-5 vntol=1e-8
.control
tran 1n 5u 0 1n
let ivdd = -i(vdd)
meas tran qsm integ ivdd from=0.5u to=5u
$meas
let e = qsm*${vdd}e12
echo "EN \$&e"
.endc
.end
EOD
(cd $d && ngspice -b run.spice 2>&1) > $d/log
python3 - $d/log $d/dut.spice <<'PY'
import sys,re
log=open(sys.argv[1]).read(); dev={}
for l in open(sys.argv[2]):
    t=l.split()
    if t and t[0].startswith('X') and 'sg13_hv_pmos' in l: dev[t[0].lower()]=' '.join(t[1:4])
e={};r={}
for m in re.finditer(r'^([er])_(\S+)\s*=\s*(\S+)',log,re.M):
    (e if m.group(1)=='e' else r)[m.group(2).lower()]=float(m.group(3))*1e15
tot=0
for k in sorted(e, key=lambda k:-(e[k]+r.get(k,0))):
    t=e[k]+r.get(k,0); tot+=t
    if abs(t)>0.5: print(f"{k:8s} {dev.get(k,''):28s} eval {e[k]:6.1f} reset {r.get(k,0):6.1f} fC")
m=re.search(r'^EN (\S+)',log,re.M); print('energy_pj', m.group(1) if m else '?', 'sum_fC', round(tot,1))
PY
rm -rf $d
