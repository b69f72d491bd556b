#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_tb.sh  netlist and run the xschem testbench
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/xschem

# Both decks hold the same devices and models in another instance order,
# which moves the operating point within ngspice's tolerances (0.002 dB at
# most on this core). A pin on the wrong net moves the gain by whole dB.
tolerance=0.01

fail() { echo "xschem-bench: $*" >&2; exit 1; }

for tool in xschem ngspice signoff; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
test -n "${PDK_ROOT:-}" || fail "PDK_ROOT is not set"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
test -s "$rc" || fail "no $rc"

rm -rf "$out"
mkdir -p "$out/home"

# ------------------------------------------------------------ pin order -----
# The symbols include their cell, and xschem then orders the pins by the
# .subckt line, which would hide a wrong sim_pinnumber. Each symbol's own
# order is therefore compared with its cell here.
for cell in gamma_boost_core gamma_boost_diff_core; do
    symbol_pins=$(sed -n 's/^B 5 .*name=\([a-z0-9_]*\) .*sim_pinnumber=\([0-9]*\).*/\2 \1/p' \
        "$root/xschem/$cell.sym" | sort -n | awk '{printf "%s ", $2}')
    cell_pins=$(awk -v cell="$cell" '
        tolower($1) == ".subckt" && $2 == cell {found = 1; for (i = 3; i <= NF; i++) printf "%s ", $i; next}
        found && $1 == "+" {for (i = 2; i <= NF; i++) printf "%s ", $i; next}
        found {exit}' "$root/ip/$cell.spice")
    test -n "$cell_pins" || fail "no .subckt $cell in ip/$cell.spice"
    test "$symbol_pins" = "$cell_pins" \
        || fail "$cell.sym pins \"$symbol_pins\" against the cell's \"$cell_pins\""
done

# ------------------------------------------------------------ netlist -------
# xschem returns non-zero on an open or undriven net, so its status counts.
# It finds the local symbols from the working folder.
(cd "$root/xschem" && HOME=$out/home xschem --rcfile "$rc" -n -s -q -x --netlist_path "$out" \
    -l "$out/xschem.log" gamma_boost_tb.sch > /dev/null 2>&1) \
    || { cat "$out/xschem.log"; fail "xschem failed"; }
netlist=$out/gamma_boost_tb.spice
test -s "$netlist" || fail "no $netlist"
grep -q '^xdut .* gamma_boost_core$' "$netlist" || fail "no core instance in $netlist"

# ------------------------------------------------------------ simulate ------
# The project's configurations set these before the deck is read, and a
# batch ngspice reads them only from .spiceinit.
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$out/.spiceinit"
(cd "$out" && ngspice -b gamma_boost_tb.spice > ngspice.log 2>&1) \
    || { cat "$out/ngspice.log"; fail "ngspice failed"; }
if grep -qi 'error' "$out/ngspice.log"; then
    grep -i 'error' "$out/ngspice.log"
    fail "ngspice reported an error"
fi

figure() {
    awk -v key="$2" '$1 == "tb" && $2 == key && $3 == "=" {print $4}' "$1" | tail -n 1
}
gain=$(figure "$out/ngspice.log" gain_hg_db)
s11=$(figure "$out/ngspice.log" s11_hg_db)
s11_centre=$(figure "$out/ngspice.log" s11_2g45_db)
for value in "$gain" "$s11" "$s11_centre"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] \
        || fail "unparsed figure \"$value\" in $out/ngspice.log"
done

# ------------------------------------------------------------ reference -----
signoff sim signoff/gamma_boost.toml ac --corner tt --samples 0 --schematic \
    > "$out/signoff.log" 2>&1 || { cat "$out/signoff.log"; fail "signoff sim failed"; }
post=$root/build/signoff/gamma_boost.sim.ac/spec/ac/tt/post.log
reference_gain=$(awk '$1 == "gain_hg_db" {print $3}' "$post")
reference_s11=$(awk '$1 == "s11_hg_db" {print $3}' "$post")
test -n "$reference_gain" -a -n "$reference_s11" || fail "no reference figures in $post"

# ------------------------------------------------------------ compare -------
printf '%-34s %10s %10s\n' "HG at tt, schematic" "xschem" "ac bench"
printf '%-34s %10.4f %10.4f\n' "gain at 2.45 GHz (dB)" "$gain" "$reference_gain"
printf '%-34s %10.4f %10.4f\n' "S11, worst 2.4 to 2.5 GHz (dB)" "$s11" "$reference_s11"
printf '%-34s %10.4f\n' "S11 at 2.45 GHz (dB)" "$s11_centre"

awk -v a="$gain" -v b="$reference_gain" -v c="$s11" -v d="$reference_s11" -v t="$tolerance" \
    'BEGIN { exit !((a - b) ^ 2 <= t ^ 2 && (c - d) ^ 2 <= t ^ 2) }' \
    || fail "xschem bench differs from the ac bench by more than $tolerance dB"
echo "xschem-bench: agrees with the ac bench within $tolerance dB"
