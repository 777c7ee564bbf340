#!/bin/sh
# LVS deck stand-in

# Read the arguments the runner passes
for argument in "$@"; do
    case "$argument" in
        --layout=*) layout=${argument#--layout=} ;;
        --topcell=*) cell=${argument#--topcell=} ;;
        --run_dir=*) run_dir=${argument#--run_dir=} ;;
    esac
done
logs=$(dirname "$0")/../../fixtures/klvs
base=${layout##*/}
log="$run_dir/${base%%.*}.log"

# Act as the top cell name asks
case "$cell" in
    hang) sleep 60 ;;
    crash) kill -KILL $$ ;;
    no_log) ;;
    binary_log) printf '\377\376\375 not text\n' > "$log" ;;
    exit_2) cp "$logs/log_match.txt" "$log"; exit 2 ;;
    *) cp "$logs/log_$cell.txt" "$log" ;;
esac
