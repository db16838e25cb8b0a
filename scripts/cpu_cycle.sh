#!/usr/bin/env bash
set -euo pipefail

root=${1:-.}
copies=${2:-1}
case $copies in
  1|8) ;;
  *) echo "usage: $0 [ROOT] [1|8]" >&2; exit 2 ;;
esac
cd "$root"
out=build/cpu/n$copies
rm -rf "$out"
mkdir -p "$out"

# start the copies
read -r load1 load5 load15 _ < /proc/loadavg
echo "load average at start: $load1 $load5 $load15"
pids=()
for copy in $(seq "$copies"); do
  /usr/bin/time -f '%U %S %e' -o "$out/$copy.time" \
    signoff sim signoff/modulator.toml timed_run --corner tt --samples 0 --out "$out/$copy" \
    > "$out/$copy.txt" 2>&1 &
  pids+=($!)
done

status=0
for copy in $(seq "$copies"); do
  if ! wait "${pids[copy - 1]}"; then
    echo "copy $copy: signoff sim failed, see $root/$out/$copy.txt" >&2
    status=1
  fi
done
[ $status -eq 0 ] || exit 1

# figures of each copy
# ngspice 45 here is built without getrusage, so its rusage times are wall
# time; the cpu figure comes from time(1) over signoff sim and its ngspice.
printf '%-5s %8s %9s %9s %11s %9s %9s %9s\n' copy points accepted rejected iterations cpu_s cpu_s_cyc wall_s
for copy in $(seq "$copies"); do
  log=$out/$copy/spec/timed_run/tt/run.log
  awk -v copy="$copy" -v timefile="$out/$copy.time" -F' = ' '
    $1 == "cycles" { cycles = $2 + 0 }
    $1 == "Transient timepoints" { points = $2 + 0 }
    $1 == "Accepted timepoints" { accepted = $2 + 0 }
    $1 == "Rejected timepoints" { rejected = $2 + 0 }
    $1 == "Transient iterations" { iterations = $2 + 0 }
    END {
      if ((getline times < timefile) <= 0 || split(times, t, " ") != 3) {
        print "copy " copy ": no cpu time in " timefile > "/dev/stderr"; exit 1
      }
      if (cycles == "" || points == "" || accepted == "" || rejected == "" || iterations == "" || cycles <= 0) {
        print "copy " copy ": figures missing in " FILENAME > "/dev/stderr"; exit 1
      }
      cpu = t[1] + t[2]
      printf "%-5s %8d %9d %9d %11d %9.1f %9.2f %9.1f\n", copy, points, accepted, rejected, iterations, cpu, cpu / cycles, t[3]
    }' "$log" || status=1
done
exit $status
