#!/bin/sh
# Parasitic extraction of one cell with Magic: C (coupling) and R+C (flattened, extresist), each wrapped in a
# subcircuit named CELL with the schematic's pin order, so benches bind pins unchanged.
#   blk_pex.sh CELL MAGDIR OUTDIR "PIN ORDER"
set -eu
cell=$1; magdir=$2; out=$3; pins=$4
K=${PDK_ROOT:?}/ihp-sg13g2
abs() { mkdir -p "$(dirname "$1")"; echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"; out=$(cd "$out" && pwd); magdir=$(cd "$magdir" && pwd)
for mode in c rc; do
    ( cd "$magdir" && BLK_CELL=$cell BLK_MODE=$mode BLK_OUT=$out/${cell}_pex_$mode.raw.spice magic -dnull -noconsole \
        -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc $here/blk_ext.tcl > "$out/ext_$mode.log" 2>&1 )
    sub=$cell; [ $mode = rc ] && sub=${cell}_flat
    # the extracted subcircuit is renamed <sub>_x; a wrapper named CELL binds its ports by name
    sed -e "s/^\.subckt $sub /.subckt ${sub}_x /" -e "s/^\.ends $sub\$/.ends/" -e "s/ \*\*FLOATING\$//" "$out/${cell}_pex_$mode.raw.spice" \
        > "$out/${cell}_pex_$mode.spice"
    order=$(grep -i "^\.subckt ${sub}_x " "$out/${cell}_pex_$mode.spice" | head -1 | cut -d' ' -f3-)
    { echo "* wrapper: $cell pins in schematic order -> extracted ${sub}_x ($mode)"
      echo ".subckt $cell $pins"
      echo "xpex $order ${sub}_x"
      echo ".ends $cell"; } >> "$out/${cell}_pex_$mode.spice"
    echo "blk_pex: $out/${cell}_pex_$mode.spice (extracted port order: $order)"
done
