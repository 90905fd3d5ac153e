#!/bin/sh
# tools/datasheet_plots.sh SPEC_DIR RUN: the datasheet's curves from a sign-off run's bench folders
set -eu
if [ $# -ne 2 ]; then
    echo "usage: datasheet_plots.sh SPEC_DIR RUN" >&2
    exit 2
fi
spec=$1
run=$2
out=doc
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# transfer on transistors: the high-gain trace of the knee column and the low-gain ladder
for corner in tt ss_cold ff_hot; do
    folder=$spec/full_well/$corner
    for file in knee.txt run.log; do
        [ -s "$folder/$file" ] || { echo "missing $folder/$file" >&2; exit 1; }
    done
    current=$(awk '$1 == "knee_current" {print $3}' "$folder/run.log")
    [ -n "$current" ] || { echo "no knee_current in $folder/run.log" >&2; exit 1; }
    awk -v i="$current" '$1 >= 10.6e-6 && $1 <= 15.6e-6 {print i * ($1 - 10.6e-6) * 1e15, $2}' \
        "$folder/knee.txt" > "$work/knee_$corner"
    awk '$1 ~ /^charge_[0-9]+$/ {split($1, a, "_"); charge[a[2]] = $3}
         $1 ~ /^ladder_[0-9]+$/ {split($1, a, "_"); level[a[2]] = $3}
         END {for (k = 1; k in charge; k++) print charge[k] * 1e15, level[k]}' \
        "$folder/run.log" > "$work/ladder_$corner"
    [ "$(wc -l < "$work/ladder_$corner")" -eq 11 ] || { echo "ladder of $folder is not 11 rows" >&2; exit 1; }
    [ -s "$work/knee_$corner" ] || { echo "empty knee trace in $folder" >&2; exit 1; }
done

gnuplot <<PLOT
set terminal pngcairo size 720,440 font "sans,10"
set output "$out/transfer_transistors.png"
set title "Reading at out against collected charge, extracted core (full\\\\_well, run $run)"
set xlabel "charge (fC)"
set ylabel "out (V)"
set logscale x
set xrange [0.2:300]
set key left top
set grid
plot "$work/knee_tt" w l lw 2 lc rgb "#1f77b4" t "high gain, tt", \
     "$work/knee_ss_cold" w l lw 2 lc rgb "#2ca02c" t "high gain, ss\\\\_cold", \
     "$work/knee_ff_hot" w l lw 2 lc rgb "#d62728" t "high gain, ff\\\\_hot", \
     "$work/ladder_tt" w lp pt 7 lc rgb "#1f77b4" t "low gain, tt", \
     "$work/ladder_ss_cold" w lp pt 7 lc rgb "#2ca02c" t "low gain, ss\\\\_cold", \
     "$work/ladder_ff_hot" w lp pt 7 lc rgb "#d62728" t "low gain, ff\\\\_hot"
PLOT

# trim transfer in LSB of each sample's own end points, tt
count=0
for folder in "$spec"/trim_dac/tt_sample_*; do
    [ -s "$folder/levels.txt" ] || { echo "missing $folder/levels.txt" >&2; exit 1; }
    [ "$(wc -l < "$folder/levels.txt")" -eq 32 ] || { echo "$folder/levels.txt is not 32 codes" >&2; exit 1; }
    awk 'NR == 1 {first = $1} {level[NR - 1] = $1} END {for (c = 0; c < 32; c++) print c, 31 * (level[c] - first) / (level[31] - first)}' \
        "$folder/levels.txt" > "$work/trim_$count"
    count=$((count + 1))
done
[ "$count" -gt 0 ] || { echo "no trim_dac samples under $spec" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 720,440 font "sans,10"
set output "$out/trim_transfer.png"
set title "Trim current against code, $count mismatch samples at tt, extracted core (trim\\\\_dac, run $run)"
set xlabel "code"
set ylabel "steered current (LSB)"
set xrange [0:31]
set yrange [0:31]
set grid
unset key
plot for [k=0:$((count - 1))] "$work/trim_".k w lp pt 7 ps 0.5 lc rgb "#1f77b4", x w l dt 2 lc rgb "#777777"
PLOT
# the model against the transistors over the model bench's sweep
for corner in tt ss_cold ff_hot; do
    sweep=$spec/model/$corner/sweep.txt
    [ -s "$sweep" ] || { echo "missing $sweep" >&2; exit 1; }
    awk '$1 !~ /^#/ && $1 > 0 {print $1, $2, $3}' "$sweep" > "$work/sweep_$corner"
    [ -s "$work/sweep_$corner" ] || { echo "no points in $sweep" >&2; exit 1; }
done

gnuplot <<PLOT
set terminal pngcairo size 720,440 font "sans,10"
set output "$out/transfer_model.png"
set title "Selected output against photocurrent, model and extracted core (model, run $run)"
set xlabel "photocurrent (nA)"
set ylabel "out (V)"
set logscale x
set key left top
set grid
plot "$work/sweep_tt" u 1:2 w p pt 7 lc rgb "#1f77b4" t "transistors, tt", \\
     "$work/sweep_tt" u 1:3 w l lc rgb "#1f77b4" t "model, tt", \\
     "$work/sweep_ss_cold" u 1:2 w p pt 7 lc rgb "#2ca02c" t "transistors, ss\\\\_cold", \\
     "$work/sweep_ss_cold" u 1:3 w l lc rgb "#2ca02c" t "model, ss\\\\_cold", \\
     "$work/sweep_ff_hot" u 1:2 w p pt 7 lc rgb "#d62728" t "transistors, ff\\\\_hot", \\
     "$work/sweep_ff_hot" u 1:3 w l lc rgb "#d62728" t "model, ff\\\\_hot"
PLOT

# one whole row cycle at tt: out, gain and the strobe, rows labelled by their light
trace=$spec/row_cycle/tt/row/row_cycle.txt
[ -s "$trace" ] || { echo "missing $trace" >&2; exit 1; }
awk 'NF >= 6 {print $1 * 1e6, $2, $4, $6}' "$trace" > "$work/row"
[ -s "$work/row" ] || { echo "no samples in $trace" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 900,440 font "sans,10"
set output "$out/row_cycle.png"
set title "Row cycle at tt with the calibration logic in the loop, extracted core (row\\\\_cycle, run $run)"
set xlabel "time (us)"
set ylabel "V"
set xrange [0:110]
set yrange [-0.1:2.0]
set key outside right top
set grid
set label 1 "search" at 1,1.93 font ",8"
set for [k=1:10] label k+1 word("dark dim mid sat below above 10xsat dim sat dark", k) at 10*k+1,1.93 font ",8"
plot "$work/row" u 1:4 w l lc rgb "#bbbbbb" t "cmp", \
     "$work/row" u 1:3 w l lc rgb "#d62728" t "gain", \
     "$work/row" u 1:2 w l lw 2 lc rgb "#1f77b4" t "out"
PLOT
# start-up with VDDA first: the supplies at tt, bias_ok and cal at each corner, first mismatch sample
for corner in tt ss_cold ff_hot; do
    trace=$spec/startup_cal/${corner}_sample_1/startup.txt
    [ -s "$trace" ] || { echo "missing $trace" >&2; exit 1; }
    awk 'NF == 5 {print $1 * 1e6, $2, $3, $4, $5}' "$trace" > "$work/startup_$corner"
    [ -s "$work/startup_$corner" ] || { echo "no samples in $trace" >&2; exit 1; }
done

gnuplot <<PLOT
set terminal pngcairo size 720,440 font "sans,10"
set output "$out/startup.png"
set title "Start-up with VDDA first and VDDPIX 10 us late, extracted core (startup\\\\_cal, run $run)"
set xlabel "time (us)"
set ylabel "V"
set xrange [0:110]
set yrange [-0.1:4.6]
set key outside right top
set grid
plot "$work/startup_tt" u 1:3 w l lc rgb "#777777" t "vddpix, tt", \\
     "$work/startup_tt" u 1:2 w l dt 2 lc rgb "#777777" t "vdda, tt", \\
     "$work/startup_tt" u 1:4 w l lw 2 lc rgb "#1f77b4" t "bias\\\\_ok, tt", \\
     "$work/startup_ss_cold" u 1:4 w l lw 2 lc rgb "#2ca02c" t "bias\\\\_ok, ss\\\\_cold", \\
     "$work/startup_ff_hot" u 1:4 w l lw 2 lc rgb "#d62728" t "bias\\\\_ok, ff\\\\_hot", \\
     "$work/startup_tt" u 1:(\$5 + 2.4) w l lc rgb "#1f77b4" t "cal + 2.4 V, tt", \\
     "$work/startup_ss_cold" u 1:(\$5 + 2.4) w l lc rgb "#2ca02c" t "cal + 2.4 V, ss\\\\_cold", \\
     "$work/startup_ff_hot" u 1:(\$5 + 2.4) w l lc rgb "#d62728" t "cal + 2.4 V, ff\\\\_hot"
PLOT
echo "wrote $out/transfer_transistors.png, $out/trim_transfer.png, $out/transfer_model.png, $out/row_cycle.png and $out/startup.png from run $run"
