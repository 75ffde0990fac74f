# Datasheet plots from the curves bench and the model's linearity run.
# Usage: tclsh doc/plots.tcl CURVES_RUN_DIR LINEARITY_DIR PNG_DIR

lassign $argv curves_dir linearity_dir png_dir
if {$png_dir eq ""} {
    puts stderr "plots: usage: tclsh doc/plots.tcl CURVES_RUN_DIR LINEARITY_DIR PNG_DIR"
    exit 1
}

# GNUPLOT
# Installed from the distribution's packages where it is missing.
if {[auto_execok gnuplot] eq ""} {
    if {[catch {exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >@ stdout 2>@ stderr} message]} {
        puts stderr "plots: gnuplot could not be installed: $message"
        exit 1
    }
}

proc data_file {dir name} {
    set path [file join $dir $name]
    if {![file readable $path] || [file size $path] == 0} {
        puts stderr "plots: $path is missing or empty"
        exit 1
    }
    return $path
}

set sweep [data_file [file join $linearity_dir tt spec model tt] sweep.dat]

# Each plot: file, title, x label, y label, log x, and its curves as
# {data file} {x column} {y column} {key}, then the header lines to skip (one
# for the curves bench's wrdata, none for the model bench's files). The DC
# transfer is the rising half of the model bench's ramp at tt, which ends at
# 10.1 ms and holds the photocurrent and OUT of each range as time and value
# pairs.
set plots [list \
    [list dc_transfer_1m.png "DC transfer, 1 Mohm (tt, extracted chain, model bench's ramp)" "photocurrent (nA)" "OUT (V)" 0 \
        [list $sweep {($1 > 10.1e-3 ? 1/0 : $2*1e9)} 4 "1 Mohm"] 0] \
    [list dc_transfer_10m.png "DC transfer, 10 Mohm (tt, extracted chain, model bench's ramp)" "photocurrent (nA)" "OUT (V)" 0 \
        [list $sweep {($1 > 10.1e-3 ? 1/0 : $10*1e9)} 12 "10 Mohm"] 0] \
    [list frequency_response.png "Transimpedance against frequency (tt, extracted chain, curves bench)" "frequency (Hz)" "transimpedance (dB Ohm)" 1 \
        [list [data_file $curves_dir curves_ac.dat] 1 2 "1 Mohm" \
              [data_file $curves_dir curves_ac.dat] 1 3 "10 Mohm"]] \
    [list input_noise.png "Input-referred noise, 10 Mohm at 20 nA (tt, extracted chain, curves bench)" "frequency (Hz)" "noise (fA/rtHz)" 1 \
        [list [data_file $curves_dir curves_noise.dat] 1 {($2*1e15)} "input noise"]] \
    [list supply_rejection.png "Supply rejection, VDD ripple over OUT ripple (tt, extracted chain, curves bench)" "frequency (Hz)" "rejection (dB)" 1 \
        [list [data_file $curves_dir curves_psr.dat] 1 2 "1 Mohm at 250 nA" \
              [data_file $curves_dir curves_psr.dat] 1 3 "10 Mohm at 25 nA"]] \
    [list thd_amplitude.png "THD at 1 kHz against amplitude (tt, model fitted to the extracted chain)" "input amplitude (% of the DC input)" "THD (%)" 0 \
        [list [data_file $linearity_dir thd_tt_1.dat] {($2/$1*100)} 3 "1 Mohm, 250 nA DC" \
              [data_file $linearity_dir thd_tt_10.dat] {($2/$1*100)} 3 "10 Mohm, 25 nA DC"] 0] \
]

file mkdir $png_dir
foreach plot $plots {
    lassign $plot file title xlabel ylabel logx curves skip
    if {$skip eq ""} {set skip 1}
    set script "set terminal pngcairo size 640,400 font \"sans,9\"\n"
    append script "set output \"[file join $png_dir $file]\"\n"
    append script "set title \"$title\"\nset xlabel \"$xlabel\"\nset ylabel \"$ylabel\"\n"
    append script "set grid\nset key top left\n"
    if {$logx} {append script "set logscale x\nset format x \"10^{%T}\"\n"}
    set items {}
    foreach {path x y key} $curves {
        lappend items "\"$path\" skip $skip using $x:$y with lines lw 2 title \"$key\""
    }
    append script "plot [join $items {, }]\n"
    if {[catch {exec gnuplot << $script} message]} {
        puts stderr "plots: gnuplot failed on $file: $message"
        exit 1
    }
    puts "plots: [file join $png_dir $file]"
}
