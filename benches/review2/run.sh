#!/bin/sh
set -e
deck=$1
corner=${2:-tt}
work=${3:-/tmp/review2/${deck%.sp}_$corner}
here=$(cd "$(dirname "$0")" && pwd)

case $corner in
  tt) vsupply=1.20; temp=25 ;;
  ss) vsupply=1.08; temp=125 ;;
  ff) vsupply=1.32; temp=-40 ;;
  *) echo "corner is tt, ss or ff" >&2; exit 1 ;;
esac

mkdir -p "$work"
sed -e "s/^\.param vsupply=.*/.param vsupply=$vsupply/" \
    -e "s/^\.temp .*/.temp $temp/" \
    -e "s/ mos_tt\$/ mos_$corner/" "$here/$deck" > "$work/$deck"
cp "$here/../../build/extracted/C2R.spice" "$work/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"
PDK=ihp-sg13g2 ngspice -b "$deck" > "${deck%.sp}.log" 2>&1
grep '|' "${deck%.sp}.log"
