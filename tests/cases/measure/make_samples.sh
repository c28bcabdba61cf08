#!/bin/sh
# Writes the wrdata samples of tests/cases/measure/ from rc_step.sp with ngspice, as the project's
# runner runs decks (PDK=ihp-sg13g2, the kit's .spiceinit beside the deck, one thread), then
# derives the garbled and short samples from them. Run from this folder: sh make_samples.sh
set -eu
here=$(pwd)
run=$(mktemp -d)
cp rc_step.sp "$run/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
(cd "$run" && PDK=ihp-sg13g2 ngspice -b rc_step.sp -o rc_step.log >/dev/null)
if grep -qi error "$run/rc_step.log"; then cat "$run/rc_step.log"; exit 1; fi
cp "$run/step_tran.dat" "$run/step_ac.dat" "$here/"
rm -rf "$run"
# Garbled: row 20 (line 21) with its second column's exponent marker turned into `x`.
awk 'NR == 21 { sub(/e\+00 /, "x+00 ") } { print }' step_tran.dat > step_tran_garbled.dat
# Short: the file cut inside line 31, after its first two columns.
head -n 30 step_tran.dat > step_tran_short.dat
sed -n 31p step_tran.dat | awk '{ printf " %s %s\n", $1, $2 }' >> step_tran_short.dat
# Ends early: whole rows up to 12 ps only (lines 1 to 14).
head -n 14 step_tran.dat > step_tran_early.dat
# AC garbled: line 5 with a number's digits run into the next column (one column short).
awk 'NR == 5 { sub(/ +-/, "-") } { print }' step_ac.dat > step_ac_garbled.dat
# AC short: the header and its first 3 rows, then line 5 cut after its scale.
head -n 4 step_ac.dat > step_ac_short.dat
sed -n 5p step_ac.dat | awk '{ printf " %s\n", $1 }' >> step_ac_short.dat
