#!/usr/bin/env bash
# One Monte Carlo sample

set -u
if [ $# -ne 2 ]; then
    echo "usage: sample.sh mc|iq FOLDER, with PDK_ROOT set" >&2
    exit 2
fi
bench="$1"
folder="$2"
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
: "${PDK_ROOT:?sample.sh: PDK_ROOT is not set}"
export PDK=ihp-sg13g2

# Require the tools on this host
for tool in ngspice tclsh; do
    command -v "$tool" >/dev/null || { echo "sample.sh: $tool is not on PATH on ${HOSTNAME:-this host}" >&2; exit 1; }
done

# Enter the sample's folder
# Exit non-zero only when the outcome cannot be recorded, which GNU parallel
# then reports as the runner's failure. A sample that fails is recorded and
# counted by the summary.
cd "$folder" || exit 1
rm -f run.log run.status post.out post.status

# Run the deck
# ngspice exits 0 when a command inside .control fails, so the summary reads
# the log as well as the status.
ngspice -b run.sp </dev/null >run.log 2>&1
echo $? >run.status || exit 1

# Measure the sample with the benches' own figures
tclsh "$root/benches/meas/post.tcl" "$bench" . </dev/null >post.out 2>&1
echo $? >post.status || exit 1

# Print the sample's line
figures="$(grep -E '^[a-z_]+ = ' post.out | paste -sd, - | sed 's/,/, /g')"
echo "$(basename "$(dirname "$PWD")") $(basename "$PWD"): ngspice exit $(cat run.status), ${figures:-no figures}"
exit 0
