#!/bin/sh
# One LVS damage of a laid-out cell: copies of its two schematic netlists damaged one way, compared by blk_lvs.sh
# with the fault-free extraction (--ext) and the fault-free GDS. CI runs every case on every laid-out block
# (tools/signoff/damage.mk); tests/run.tcl (lvs_damage_*) holds each case's three terms to what it must give.
#   blk_damage.sh CASE CELL GDS REF_XLINES REF_MLINES SYM EXT DEV "PAIR" "FAR" OUTDIR
# CASE (DEV: a MOS instance of the schematic, X<DEV> in the X-line netlist and M<DEV> in the M-line one):
#   w_over     DEV's W 1.1 % large in both netlists (just past netgen's 1 % tolerance)
#   l_over     DEV's L 1.1 % large in both netlists
#   w_inside   DEV's W 0.9 % large in both netlists (just inside netgen's tolerance; KLayout compares W exactly)
#   w_over_x   DEV's W 1.1 % large in the X-line netlist only (the netlist netgen reads; KLayout's is undamaged)
#   swap_pair  the two ports PAIR exchanged in the `.subckt CELL` line of both netlists (a symmetric pair)
#   swap_far   the two ports FAR exchanged likewise (two unrelated ports)
# Writes OUTDIR/CASE/ (the damaged copies, first line naming the damage; blk_lvs.sh's run folder) and the row
# OUTDIR/CASE.tsv: "block case lvs_netgen lvs_klayout lvs_ports lvs" (PASS/FAIL each; lvs FAIL when any term
# fails). A damage that does not apply to exactly the lines it names writes "edit" in every column and exits 1.
set -u
[ $# = 11 ] || { echo "usage: blk_damage.sh CASE CELL GDS REF_X REF_M SYM EXT DEV PAIR FAR OUTDIR" >&2; exit 2; }
case=$1; cell=$2; gds=$3; refx=$4; refm=$5; sym=$6; ext=$7; dev=$8; pair=$9; far=${10}; out=${11}
here=$(cd "$(dirname "$0")" && pwd)
d=$out/$case; rm -rf "$d" "$out/$case.tsv"; mkdir -p "$d"
row() { printf "%s\t%s\t%s\t%s\t%s\t%s\n" "$cell" "$case" "$1" "$2" "$3" "$4" > "$out/$case.tsv"; }

# scale: copy SRC to DST with parameter P (w or l) of instance INST times F; prints the lines changed
scale() {  # src dst inst p f what
    { echo "* deliberate test damage (CI, tools/signoff/blk_damage.sh $case): $6"
      awk -v inst="$3" -v p="$4" -v f="$5" '
        $1 == inst { for (i = 2; i <= NF; i++) if (index($i, p "=") == 1) {
                         v = substr($i, length(p) + 2); u = v; sub(/^[0-9.eE+-]+/, "", u); x = v + 0
                         $i = sprintf("%s=%.6g%s", p, x * f, u); n++ } }
        { print }
        END { print n + 0 > "/dev/stderr" }' "$1"; } > "$2" 2> "$2.count"
}
# swap: copy SRC to DST with the ports A and B exchanged in the `.subckt CELL` line
swap() {  # src dst a b what
    { echo "* deliberate test damage (CI, tools/signoff/blk_damage.sh $case): $5"
      awk -v c="$cell" -v a="$3" -v b="$4" '
        tolower($1) == ".subckt" && $2 == c { for (i = 3; i <= NF; i++) { if ($i == a) { $i = b; n++ } else if ($i == b) { $i = a; n++ } } }
        { print }
        END { print n + 0 > "/dev/stderr" }' "$1"; } > "$2" 2> "$2.count"
}
x=$d/$(basename "$refx"); m=$d/$(basename "$refm")
case $case in
    w_over)    what="instance $dev: W x 1.011"; scale "$refx" "$x" "X$dev" w 1.011 "$what"; scale "$refm" "$m" "M$dev" w 1.011 "$what"; want="1 1" ;;
    l_over)    what="instance $dev: L x 1.011"; scale "$refx" "$x" "X$dev" l 1.011 "$what"; scale "$refm" "$m" "M$dev" l 1.011 "$what"; want="1 1" ;;
    w_inside)  what="instance $dev: W x 1.009"; scale "$refx" "$x" "X$dev" w 1.009 "$what"; scale "$refm" "$m" "M$dev" w 1.009 "$what"; want="1 1" ;;
    w_over_x)  what="instance $dev: W x 1.011 in this netlist only"; scale "$refx" "$x" "X$dev" w 1.011 "$what"
               { echo "* the undamaged netlist of damage $case (only the X-line netlist is damaged)"; cat "$refm"; } > "$m"
               echo 0 > "$m.count"; want="1 0" ;;
    swap_pair) what="ports $pair exchanged"; swap "$refx" "$x" $pair "$what"; swap "$refm" "$m" $pair "$what"; want="2 2" ;;
    swap_far)  what="ports $far exchanged"; swap "$refx" "$x" $far "$what"; swap "$refm" "$m" $far "$what"; want="2 2" ;;
    *) echo "blk_damage: unknown case $case" >&2; row edit edit edit edit; exit 2 ;;
esac
got="$(cat "$x.count") $(cat "$m.count")"
if [ "$got" != "$want" ]; then
    echo "blk_damage: $cell $case: the damage changed $got item(s) (X-line, M-line), not $want: $what"
    row edit edit edit edit; exit 1
fi
sh "$here/blk_lvs.sh" --ext "$ext" "$cell" - "$gds" "$x" "$m" "$sym" "$d/lvs" "$d/lvs.tsv" > "$d/lvs.out" 2>&1
v() { [ -f "$d/lvs.tsv" ] || { echo -; return; }; awk -F'\t' -v c="$1" '$2 == c { print $4; n++ } END { if (n != 1) print "-" }' "$d/lvs.tsv" | tail -1; }
n=$(v lvs_netgen); k=$(v lvs_klayout); p=$(v lvs_ports)
lvs=PASS; [ "$n$k$p" = PASSPASSPASS ] || lvs=FAIL
row "$n" "$k" "$p" "$lvs"
echo "blk_damage: $cell $case ($what): netgen $n, klayout $k, ports $p -> LVS $lvs ($d)"
