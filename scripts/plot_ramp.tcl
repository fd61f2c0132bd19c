# Plots the toggle errors of a ramp run (edges.txt in its run folder) as a PNG.
#   tclsh scripts/plot_ramp.tcl RUN_FOLDER OUT.png
# Draws SVG and converts it with ImageMagick.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_ramp.tcl RUN_FOLDER OUT.png"
    exit 2
}
lassign $argv folder out
set path [file join $folder edges.txt]
if {![file readable $path]} {
    puts stderr "plot_ramp: no $path; run the ramp bench first"
    exit 1
}

set points {}
set channel [open $path r]
foreach line [split [read $channel] "\n"] {
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line target measured error rising
    if {![string is double -strict $target] || ![string is double -strict $error]} {
        puts stderr "plot_ramp: $path holds '$line'"
        exit 1
    }
    lappend points [list [expr {$target * 1e9}] $error $rising]
}
close $channel
if {[llength $points] == 0} {
    puts stderr "plot_ramp: $path holds no edges"
    exit 1
}

# frame
set width 720
set height 360
set left 70
set right 20
set top 30
set bottom 50
set t_min [lindex [lsort -real -index 0 $points] 0 0]
set t_max [lindex [lsort -real -index 0 $points] end 0]
set y_limit 2.0
proc x {t} {
    global left right width t_min t_max
    expr {$left + ($t - $t_min) / ($t_max - $t_min) * ($width - $left - $right)}
}
proc y {e} {
    global top bottom height y_limit
    expr {$top + ($y_limit - $e) / (2 * $y_limit) * ($height - $top - $bottom)}
}

set svg "<svg xmlns='http://www.w3.org/2000/svg' width='$width' height='$height' font-family='DejaVu Sans' font-size='12'>\n"
append svg "<rect width='100%' height='100%' fill='white'/>\n"
append svg "<rect x='$left' y='$top' width='[expr {$width - $left - $right}]' height='[expr {$height - $top - $bottom}]' fill='none' stroke='black'/>\n"
foreach e {-1.5 1.5} {
    append svg [format "<line x1='%.1f' y1='%.1f' x2='%.1f' y2='%.1f' stroke='red'/>\n" \
        $left [y $e] [expr {$width - $right}] [y $e]]
}
foreach e {-2 -1 0 1 2} {
    append svg [format "<text x='%d' y='%.1f' text-anchor='end'>%s</text>\n" [expr {$left - 6}] [expr {[y $e] + 4}] $e]
}
set step [expr {max(1, round(($t_max - $t_min) / 8 / 10.0) * 10)}]
for {set t [expr {ceil($t_min / $step) * $step}]} {$t <= $t_max} {set t [expr {$t + $step}]} {
    append svg [format "<text x='%.1f' y='%d' text-anchor='middle'>%g</text>\n" [x $t] [expr {$height - $bottom + 18}] $t]
}
append svg "<text x='[expr {($left + $width - $right) / 2}]' y='[expr {$height - 8}]' text-anchor='middle'>target time (ns)</text>\n"
append svg "<text x='16' y='[expr {($top + $height - $bottom) / 2}]' text-anchor='middle' transform='rotate(-90 16 [expr {($top + $height - $bottom) / 2}])'>toggle error (LSB)</text>\n"
append svg "<text x='$left' y='20'>ramp 1.5 pi to 3.5 pi at typ, rising (blue) and falling (black) edges, limit 1.5 LSB (made by make typ)</text>\n"
foreach point $points {
    lassign $point t e rising
    set colour [expr {$rising ? "blue" : "black"}]
    append svg [format "<circle cx='%.1f' cy='%.1f' r='3' fill='%s'/>\n" [x $t] [y [expr {max(-$y_limit, min($y_limit, $e))}]] $colour]
}
append svg "</svg>\n"

set svg_path [file rootname $out].svg
set channel [open $svg_path w]
puts -nonewline $channel $svg
close $channel
# ImageMagick warns about fonts on stderr, so success is judged by the file it writes
file delete $out
if {[auto_execok magick] ne ""} {
    exec -ignorestderr magick $svg_path $out
} elseif {[auto_execok convert] ne ""} {
    exec -ignorestderr convert $svg_path $out
} else {
    puts stderr "plot_ramp: ImageMagick is needed to write $out"
    exit 1
}
file delete $svg_path
if {![file exists $out] || [file size $out] == 0} {
    puts stderr "plot_ramp: ImageMagick wrote no $out"
    exit 1
}
puts "plot_ramp: wrote $out"
