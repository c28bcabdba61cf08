#!/bin/sh
# Writes the showmod samples of tests/cases/vbic/ with ngspice, as the project's runner runs decks
# (PDK=ihp-sg13g2, the kit's .spiceinit beside the deck, one thread): decks/vbic.sp.tpl filled for
# configs/npn13g2_nx1_typ.toml outside sign-off (hbt_typ, 27 deg C, Nx = 1, le 0.9 um, we 0.07 um),
# then derives the garbled, short and incomplete samples from its showmod.txt.
# Run from this folder: sh make_samples.sh
set -eu
here=$(pwd)
run=$(mktemp -d)
sed -e 's/{{kit_on}}//' -e 's/{{signoff_on}}/* /' -e 's/{{hbt}}/typ/' -e 's/{{temp}}/27/' \
    -e 's/{{header}}/none/' -e 's/{{netlist}}/none/' -e 's/{{nx}}/1/' -e 's/{{le}}/9e-7/' -e 's/{{we}}/7e-8/' \
    ../../../decks/vbic.sp.tpl > "$run/vbic.sp"
if grep -q '{{' "$run/vbic.sp"; then echo "make_samples.sh: a hole is left in the deck" >&2; exit 1; fi
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
(cd "$run" && PDK=ihp-sg13g2 ngspice -b vbic.sp -o vbic.log >/dev/null)
if grep -qi error "$run/vbic.log"; then cat "$run/vbic.log"; exit 1; fi
cp "$run/showmod.txt" "$here/showmod.txt"
cp "$run/vbic_op.txt" "$here/vbic_op.txt"
rm -rf "$run"
# Garbled: rbx's value with a letter in its digits.
awk '$1 == "rbx" { sub(/25\.8637/, "25.86x7") } { print }' showmod.txt > showmod_garbled.txt
# Short: the file cut inside cje's line, after its name.
awk '{ print } $1 == "cbeo" { exit }' showmod.txt > showmod_short.txt
awk '$1 == "cje" { printf "%s\n", substr($0, 1, index($0, "cje") + 2) }' showmod.txt >> showmod_short.txt
# Incomplete: the line of xre left out.
awk '$1 != "xre" { print }' showmod.txt > showmod_no_xre.txt
