#!/usr/bin/env bash
# Block benches at the crossed corners of bench/studies.toml, judged against the locked rows
set -uo pipefail
cd "$(dirname "$0")/.."

config=bench/studies.toml
out=build/crossed
corners=(ss_cold ff_hot_low ss_passive_low ff_passive_high)
jobs=${CROSSED_JOBS:-1}

# longest first, so that two jobs finish together
benches=(delay tx slicer frontend restore ctle demux)

# Eight seeds a corner instead of twenty keep the slicer within its share of the
# CPU budget. The samples row is then judged against eight, and the table says so.
export SLICER_SEEDS=${SLICER_SEEDS:-8}

simulate=1

usage() {
  echo "usage: bench/crossed.sh [-j 1|2] [-c corner,corner] [-n] [bench ...]" >&2
  echo "  -n judges the figures saved in $out again, without simulating" >&2
  exit 2
}

while getopts "j:c:nh" option; do
  case $option in
    j) jobs=$OPTARG ;;
    c) IFS=, read -ra corners <<< "$OPTARG" ;;
    n) simulate=0 ;;
    *) usage ;;
  esac
done
shift $((OPTIND - 1))
if [ $# -gt 0 ]; then
  benches=("$@")
fi
if ! [[ $jobs =~ ^[12]$ ]]; then
  echo "crossed: at most two benches run at once" >&2
  exit 2
fi

mkdir -p "$out/runs"

# tree state
if [ $simulate -eq 1 ]; then
{
  echo "commit $(git rev-parse HEAD 2>/dev/null || echo unknown)"
  echo "uncommitted:"
  git status --short 2>/dev/null
} > "$out/tree.txt"
fi

# deck or script of a bench entry
source_of() {
  python3 - "$config" "$1" <<'EOF'
import sys, tomllib
with open(sys.argv[1], "rb") as stream:
    entries = tomllib.load(stream).get("bench", [])
for entry in entries:
    if entry["name"] == sys.argv[2]:
        print("deck", entry["deck"]) if "deck" in entry else print("command", entry["command"].split()[0])
        sys.exit(0)
sys.exit(1)
EOF
}

# one bench at one corner
# The run folder is emptied by the next run of the same bench, so its log and deck
# are copied out first.
run_one() {
  local bench=$1 corner=$2 kind source folder base status seconds netlist
  base=$out/$bench.$corner
  folder=build/signoff/studies.sim.$bench/spec/$bench/$corner
  rm -rf "$base.txt" "$base.status" "$base.log" "$base.time" "$base.netlist" "$out/runs/$bench.$corner"

  if ! read -r kind source < <(source_of "$bench"); then
    echo "not_run no entry $bench in $config" > "$base.status"
    return
  fi
  if [ ! -f "$source" ]; then
    echo "not_run $source does not exist" > "$base.status"
    return
  fi

  # A stale log must never pass for this run's, so the folder goes first.
  # bash's time counts the CPU of every child that signoff waited for.
  rm -rf "$folder"
  local TIMEFORMAT='%U %S %R'
  { time signoff sim "$config" "$bench" --corner "$corner" > "$base.log" 2>&1; } 2> "$base.time"
  status=$?
  seconds=$(awk '{ printf "%.1f", $1 + $2 }' "$base.time")

  mkdir -p "$out/runs/$bench.$corner"
  if [ -d "$folder" ]; then
    cp -r "$folder/." "$out/runs/$bench.$corner/"
  fi
  {
    echo "commit $(git rev-parse HEAD 2>/dev/null || echo unknown)"
    git status --short 2>/dev/null
  } > "$out/runs/$bench.$corner/tree.txt"

  # The working tree can change between corners, so each run names its cells and deck
  # by a hash, which leaves out the corner's own header lines.
  if [ "$kind" = deck ]; then
    netlist=$( { cat "$folder/cells.spice"; sed -e 1d -e '/^\.\(temp\|param\|option\|include \/\)/d' "$folder/run.sp"; } 2>/dev/null | sha256sum | cut -c1-12)
  else
    netlist=$(cat "$folder/cells.spice" "$source" 2>/dev/null | sha256sum | cut -c1-12)
  fi
  echo "$netlist" > "$base.netlist"

  if [ $status -ne 0 ]; then
    echo "failed signoff exit $status after $seconds CPU-s, see $base.log" > "$base.status"
  elif [ ! -f "$folder/run.log" ] && [ ! -f "$folder/command.log" ]; then
    echo "failed no log in $folder" > "$base.status"
  else
    echo "ran $seconds CPU-s" > "$base.status"
  fi

  # printed figures, the last value of each name
  # A deck prints into run.log and a command bench into command.log.
  local log=$folder/run.log
  if [ ! -f "$log" ]; then
    log=$folder/command.log
  fi
  if [ -f "$log" ]; then
    python3 - "$log" > "$base.txt" <<'EOF'
import re, sys
number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
value_line = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
failed_line = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
found, failed = {}, set()
for line in open(sys.argv[1], errors="replace").read().split("\n"):
    if match := failed_line.match(line):
        failed.add((match[1] or match[2]).lower())
    elif (match := value_line.match(line)) and match[3].strip() != "bytes.":
        real = re.fullmatch(rf"({number})(,-?0\.0*e\+00)?", match[2])
        if real:
            found[match[1].lower()] = real[1]
        else:
            failed.add(match[1].lower())
for name, value in found.items():
    if name not in failed:
        print(f"{name} = {value}")
EOF
  fi
}

run_bench() {
  local corner
  for corner in "${corners[@]}"; do
    echo "crossed: $1 at $corner"
    run_one "$1" "$corner"
    echo "crossed: $1 at $corner, $(cat "$out/$1.$corner.status")"
  done
}

# Corners of one bench run in turn, because they share its run folder.
if [ $simulate -eq 1 ]; then
  for bench in "${benches[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
      wait -n
    done
    run_bench "$bench" &
  done
  wait
fi

# table against the rows
python3 - "$out" "$SLICER_SEEDS" "${corners[*]}" "${benches[*]}" <<'EOF'
import csv, math, pathlib, sys, tomllib

out, seeds = pathlib.Path(sys.argv[1]), int(sys.argv[2])
corners, benches = sys.argv[3].split(), sys.argv[4].split()

# rows of the locked limits and the project's configuration, by figure
rows = []
for path in ("signoff/scrim.limits.toml", "signoff/scrim.toml"):
    with open(path, "rb") as stream:
        for row in tomllib.load(stream).get("spec", []):
            bench = row["figure"].split(".")[0]
            if bench in benches and "at" not in row and ("min" in row or "max" in row):
                rows.append(dict(row, source=path))

# Counts that show a bench still works, for benches whose rows do not cover it
working = {"tx.tx_bit_errors": 0, "restore.edges_missed": 0, "demux.demux_errors": 0, "demux.demux_failed_measures": 0}
for figure, most in working.items():
    if figure.split(".")[0] in benches and not any(row["figure"] == figure for row in rows):
        rows.append({"name": "working", "figure": figure, "max": most, "corners": ["none"],
                     "note": "no row, must be 0"})

# The samples row counts seeds, and the crossed pass runs fewer on purpose.
for row in rows:
    if row["figure"] == "slicer.samples":
        row["min"] = seeds
        row["note"] = f"{seeds} seeds at these corners"

# As in sign-off, a lone max that is met only by a negative value fails, except in dB.
def by_sign(row, value):
    return ("min" not in row and "max" in row and row["max"] > 0 and abs(value) > row["max"]
            and "db" not in (row.get("unit", "") + row["figure"]).lower())

def figures(bench, corner):
    found = {}
    path = out / f"{bench}.{corner}.txt"
    if path.exists():
        for line in path.read_text().splitlines():
            name, _, value = line.partition(" = ")
            found[name] = float(value)
    return found

def status(bench, corner):
    path = out / f"{bench}.{corner}.status"
    return path.read_text().split(" ", 1) if path.exists() else ["not_run", "no status"]

# every printed figure
failures = []
with open(out / "figures.csv", "w", newline="") as stream:
    table = csv.writer(stream)
    table.writerow(["bench", "corner", "figure", "value", "row", "min", "max", "locked_corners", "verdict", "netlist"])
    for bench in benches:
        for corner in corners:
            state, why = status(bench, corner)
            found = figures(bench, corner)
            if state != "ran":
                failures.append(f"{bench} at {corner}: {state.replace('_', ' ')}, {why.strip()}")
            judged = {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith(bench + ".")}
            netlist_path = out / f"{bench}.{corner}.netlist"
            netlist = netlist_path.read_text().strip() if netlist_path.exists() else ""
            for name, value in found.items():
                row = judged.get(name)
                if row is None:
                    table.writerow([bench, corner, name, f"{value:.6g}", "", "", "", "", "", netlist])
                    continue
                low, high = row.get("min", -math.inf), row.get("max", math.inf)
                verdict = "pass" if low <= value <= high and not by_sign(row, value) else "FAIL"
                table.writerow([bench, corner, name, f"{value:.6g}", row["name"], row.get("min", ""), row.get("max", ""),
                                " ".join(row.get("corners", ["all"])), verdict, netlist])
            for name, row in judged.items():
                if name not in found:
                    table.writerow([bench, corner, name, "", row["name"], row.get("min", ""), row.get("max", ""),
                                    " ".join(row.get("corners", ["all"])), "MISSING", netlist])

# table of the rows
print()
print("Crossed corners, schematic, from build/signoff/studies.sim.<bench>; every row is a design target here,")
print("including rows that the locked limits hold at one corner only (their corner is shown).")
print()
width = max(len(row["figure"]) for row in rows) if rows else 10
print(f"{'figure':<{width}}  {'min':>7} {'max':>7} {'locked':>6}  " + "  ".join(f"{corner:>15}" for corner in corners))
for row in rows:
    bench, name = row["figure"].split(".", 1)
    cells = []
    for corner in corners:
        found = figures(bench, corner)
        if status(bench, corner)[0] == "not_run":
            cells.append("not run")
        elif name not in found:
            cells.append("MISSING")
            failures.append(f"{row['figure']} at {corner}: missing")
        else:
            value = found[name]
            inside = row.get("min", -math.inf) <= value <= row.get("max", math.inf) and not by_sign(row, value)
            cells.append(f"{value:.4g}" + ("" if inside else " FAIL"))
            if not inside:
                failures.append(f"{row['figure']} at {corner}: {value:.4g} against "
                                + " ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row))
    locked = ",".join(row.get("corners", ["all"]))
    text = lambda key: f"{row[key]:>7g}" if key in row else f"{'':>7}"
    print(f"{row['figure']:<{width}}  {text('min')} {text('max')} {locked:>6}  " + "  ".join(f"{cell:>15}" for cell in cells)
          + (f"  ({row['note']})" if "note" in row else ""))

print()
if failures:
    print(f"{len(failures)} failures:")
    for line in dict.fromkeys(failures):
        print("  " + line)
    sys.exit(1)
print("every row holds at every crossed corner")
EOF
