#!/bin/sh
# ----------------------------------------------------------------------------
# make_cases.sh  regenerate the raw files of meas.test with ngspice
# ----------------------------------------------------------------------------
set -eu

cases=$(cd "$(dirname "$0")" && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

cp "$cases"/*.cir "$scratch"
cd "$scratch"

# decks that write their own raw files; tran_case.cir, off_case.cir and
# modes_case.cir are run by meas.test
for deck in rc_lowpass ac_case stab_hg stab_lp stab_iso noise_case; do
    ngspice -b "$deck.cir" > "$deck.log" 2>&1
done

# batch rawfile, as a bench run with -r writes it
ngspice -b -r stab_hl.raw stab_hl.cir > stab_hl.log 2>&1

mkdir -p "$cases/ac" "$cases/stab" "$cases/noise"
cp rc_ac_bin.raw rc_ac_asc.raw rc_two_bin.raw rc_two_asc.raw "$cases"
cp ac_hg.raw ac_pin.raw ac_hl.raw ac_lp.raw ac_weak_hg.raw ac_weak_hl.raw ac_weak_lp.raw "$cases/ac"
cp stab_hg.raw stab_hl.raw stab_lp.raw stab_iso_hg.raw stab_iso_hl.raw stab_iso_lp.raw "$cases/stab"
cp noise.raw noise_lp.raw noise_lp_weak.raw "$cases/noise"
