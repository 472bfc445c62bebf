#!/usr/bin/env bash
# Delay codes that put each slicer clock at the eye centre, from one lane run and the delay table
# usage: bench/centre_codes.sh DELAY_TABLE CODE_EVEN OFFSET_EVEN_PS CODE_ODD OFFSET_ODD_PS
# DELAY_TABLE is the delay bench's delay_codes.txt of the same corner (code, delay in ps), and
# the offsets are the lane's even_offset_ps and odd_offset_ps, positive when the clock is late.
set -euo pipefail
[ $# = 5 ] || { sed -n 3,5p "$0" >&2; exit 2; }
table=$1
awk -v even="$2" -v even_offset="$3" -v odd="$4" -v odd_offset="$5" '
  NF == 2 { delay[$1] = $2; count++ }
  function centre(code, offset,   target, best, k, error, least) {
    target = delay[code] - offset
    least = 1e9
    for (k = 0; k < 128; k++) {
      error = delay[k] - target; if (error < 0) error = -error
      if (error < least) { least = error; best = k }
    }
    if (target < delay[0] - 2 || target > delay[127] + 2) {
      printf "centre_codes: %.1f ps lies outside the line, %.1f to %.1f ps\n", target, delay[0], delay[127] > "/dev/stderr"
      exit 1
    }
    return best
  }
  END {
    if (count != 128) { print "centre_codes: the delay table needs 128 codes" > "/dev/stderr"; exit 1 }
    printf "%d %d\n", centre(even, even_offset), centre(odd, odd_offset)
  }' "$table"
