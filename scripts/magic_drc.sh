#!/bin/sh
# Magic's full DRC on each GDS named; fails on any error, or when Magic gives no count
set -u
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
command -v magic >/dev/null || { echo "magic-drc: magic is not on the PATH"; exit 1; }
[ -f "$rcfile" ] || { echo "magic-drc: no $rcfile"; exit 1; }
[ $# -gt 0 ] || { echo "magic-drc: no GDS given"; exit 1; }
mkdir -p build/magic
status=0

for gds in "$@"; do
    top=$(basename "$gds" .gds)
    log="build/magic/$top.log"
    if [ ! -f "$gds" ]; then
        echo "$top: no $gds"
        status=1
        continue
    fi

    # Magic makes an empty cell of a name that the GDS lacks, so the top cell is looked up first.
    magic -dnull -noconsole -rcfile "$rcfile" >"$log" 2>&1 <<TCL
gds readonly true
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} { quit -noprompt }
load $top
select top cell
puts "SIZE [box width] [box height]"
drc style drc(full)
drc check
drc catchup
select top cell
puts "ERRORS [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "RULE [llength \$boxes] \$rule" }
quit -noprompt
TCL

    loaded=$(awk '/^SIZE / && $2 > 0.1 && $3 > 0.1 { print "yes" }' "$log")
    count=$(sed -n 's/^ERRORS \([0-9][0-9]*\)$/\1/p' "$log")
    if [ -z "$loaded" ]; then
        echo "$top: Magic did not load the layout (see $log)"
        status=1
    elif [ -z "$count" ]; then
        echo "$top: Magic gave no DRC count (see $log)"
        status=1
    else
        echo "$top: $count Magic DRC errors"
        sed -n 's/^RULE /    /p' "$log"
        [ "$count" -eq 0 ] || status=1
    fi
done
exit $status
