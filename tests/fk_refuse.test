# run: magic
# fk proc refusals
if {[catch {
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [pwd] fk]
package require fukuro

set tmp [file join [pwd] build test refuse]
file delete -force $tmp
file mkdir $tmp

# Run one call in an empty folder
proc refused {args} {
    global tmp
    set dir [file join $tmp [incr ::n]]
    file mkdir $dir
    fk::config -out $dir
    set rc [catch {{*}$args} msg]
    set files [glob -nocomplain -tails -directory $dir *]
    if {!$rc} {return [list "NO ERROR" $files]}
    return [list $msg $files]
}
set n 0

test refuse-odd-nf {odd -nf with ABBA names -nf} -body {
    lassign [refused fk::diffpair p1 -w 3 -nf 3 -pattern ABBA] msg files
    list [string match "-nf 3*odd*" $msg] $files
} -result {1 {}}

test refuse-nf-not-whole-repeat {-nf 2 with ABBA (one repeat needs 4) names -nf} -body {
    lassign [refused fk::diffpair p1 -w 2 -nf 2 -pattern ABBA] msg files
    list [string match "-nf 2*" $msg] $files
} -result {1 {}}

test refuse-nf-zero {-nf 0 names -nf} -body {
    lassign [refused fk::diffpair p1 -w 4 -nf 0] msg files
    list [string match "-nf 0*" $msg] $files
} -result {1 {}}

test refuse-type {unknown -type names -type} -body {
    lassign [refused fk::diffpair p1 -w 4 -nf 4 -type q] msg files
    list [string match "-type q*" $msg] $files
} -result {1 {}}

test refuse-pattern {unknown -pattern names -pattern} -body {
    lassign [refused fk::diffpair p1 -w 4 -nf 4 -pattern ABC] msg files
    list [string match "-pattern ABC*" $msg] $files
} -result {1 {}}

test refuse-narrow-finger {a finger too narrow for a contact names -w} -body {
    lassign [refused fk::diffpair p1 -w 1 -nf 4] msg files
    list [string match "-w 1*" $msg] $files
} -result {1 {}}

test refuse-short-l {-l below the kit's minimum names -l} -body {
    lassign [refused fk::diffpair p1 -w 4 -nf 4 -l 0.1] msg files
    list [string match "-l 0.1*" $msg] $files
} -result {1 {}}

test refuse-no-dummies {-dummies 0 names -dummies (the dummies carry the bulk pin)} -body {
    lassign [refused fk::diffpair p1 -w 4 -nf 4 -dummies 0] msg files
    list [string match "-dummies 0*" $msg] $files
} -result {1 {}}

test refuse-unknown-option {an unknown option is named} -body {
    lassign [refused fk::diffpair p1 -w 4 -nf 4 -width 3] msg files
    list [string match "*unknown option -width*" $msg] $files
} -result {1 {}}

test refuse-missing-w {-w is required} -body {
    lassign [refused fk::diffpair p1 -nf 4] msg files
    list [string match "*option -w is required*" $msg] $files
} -result {1 {}}

test refuse-around-missing {a cell in -around that does not exist names -around} -body {
    lassign [refused fk::guardring r1 -tap ptap -around {nosuchcell}] msg files
    list [string match "-around: cell nosuchcell does not exist*" $msg] $files
} -result {1 {}}

test refuse-tap {unknown -tap names -tap} -body {
    set dir [file join $tmp tapcase]
    file mkdir $dir
    fk::config -out $dir
    fk::diffpair q1 -w 4 -nf 4
    set before [lsort [glob -tails -directory $dir *]]
    set rc [catch {fk::guardring r1 -tap xtap -around {q1}} msg]
    list $rc [string match "-tap xtap*" $msg] [expr {[lsort [glob -tails -directory $dir *]] eq $before}]
} -result {1 1 1}

test refuse-bulk-in-middle {a middle cell of -around with a bulk pin names -around} -body {
    set dir [file join $tmp middle]
    file mkdir $dir
    fk::config -out $dir
    foreach c {m1 m2 m3} {fk::diffpair $c -w 4 -nf 4}
    set before [lsort [glob -tails -directory $dir *]]
    set rc [catch {fk::guardring r1 -tap ptap -around {m1 m2 m3}} msg]
    list $rc [string match "-around: cell m2 has a pin b but lies between others*" $msg] \
        [expr {[lsort [glob -tails -directory $dir *]] eq $before}]
} -result {1 1 1}

test refuse-bulk-no-value {-bulk given last without a value names -bulk} -body {
    set dir [file join $tmp novalue]
    file mkdir $dir
    fk::config -out $dir
    fk::diffpair v1 -w 4 -nf 4
    set before [lsort [glob -tails -directory $dir *]]
    set rc [catch {fk::guardring r1 -tap ptap -around {v1} -bulk} msg]
    list $rc [string match "*option -bulk has no value" $msg] \
        [expr {[lsort [glob -tails -directory $dir *]] eq $before}]
} -result {1 1 1}

test refuse-keeps-old-cell {a refused call leaves a cell of the same name as it was} -body {
    set dir [file join $tmp keep]
    file mkdir $dir
    fk::config -out $dir
    fk::diffpair k1 -w 4 -nf 4
    set f [open [file join $dir k1.spice]]; set old [read $f]; close $f
    set mt [file mtime [file join $dir k1.mag]]
    after 1100
    set rc [catch {fk::diffpair k1 -w 4 -nf 3} msg]
    set f [open [file join $dir k1.spice]]; set new [read $f]; close $f
    list $rc [expr {$old eq $new}] [expr {[file mtime [file join $dir k1.mag]] == $mt}]
} -result {1 1 1}

test refuse-odd-run {fk::mos refuses a pattern with an odd run of one device} -body {
    set rc [catch {fk::mos::regions DABD} msg]
    list $rc [string match "*run of 1 fingers of A*" $msg]
} -result {1 1}

test refuse-odd-run-last {fk::mos refuses a lone last finger, as in DAAB and AAB} -body {
    set out {}
    foreach pattern {DAAB AAB} {
        set rc [catch {fk::mos::regions $pattern} msg]
        lappend out $rc [string match "*run of 1 fingers of B*" $msg]
    }
    set out
} -result {1 1 1 1}

test mos-regions {regions of D AA BB BB AA D: source at every A/B junction, drains shared} -body {
    fk::mos::regions DAABBBBAAD
} -result {s s da s db s db s da s s}

# Load pair refusals
test refuse-resload-dev {an unknown -dev names -dev} -body {
    lassign [refused fk::resload r1 -dev rhigh -w 1 -l 2 -segments 2] msg files
    list [string match "-dev rhigh*only rppd*" $msg] $files
} -result {1 {}}

test refuse-resload-segments-zero {-segments 0 names -segments} -body {
    lassign [refused fk::resload r1 -dev rppd -w 1 -l 2 -segments 0] msg files
    list [string match "-segments 0*integer*" $msg] $files
} -result {1 {}}

test refuse-resload-segments-fraction {-segments 1.5 names -segments} -body {
    lassign [refused fk::resload r1 -dev rppd -w 1 -l 2 -segments 1.5] msg files
    list [string match "-segments 1.5*integer*" $msg] $files
} -result {1 {}}

test refuse-resload-w-grid {-w off the 5 nm grid names -w} -body {
    lassign [refused fk::resload r1 -dev rppd -w 1.002 -l 2 -segments 2] msg files
    list [string match "-w 1.002*5 nm grid*" $msg] $files
} -result {1 {}}

test refuse-resload-l-grid {-l off the 5 nm grid names -l} -body {
    lassign [refused fk::resload r1 -dev rppd -w 1 -l 2.001 -segments 2] msg files
    list [string match "-l 2.001*5 nm grid*" $msg] $files
} -result {1 {}}

test refuse-resload-narrow {-w below the kit's minimum rppd width (Rppd.a) names -w} -body {
    lassign [refused fk::resload r1 -dev rppd -w 0.45 -l 2 -segments 2] msg files
    list [string match "-w 0.45*Rppd.a*" $msg] $files
} -result {1 {}}

test refuse-resload-short {-l below the kit's minimum rppd length (Rppd.e) names -l} -body {
    lassign [refused fk::resload r1 -dev rppd -w 1 -l 0.4 -segments 2] msg files
    list [string match "-l 0.4*Rppd.e*" $msg] $files
} -result {1 {}}

test refuse-resload-not-number {-w that is not a number names -w} -body {
    lassign [refused fk::resload r1 -dev rppd -w wide -l 2 -segments 2] msg files
    list [string match "-w wide*not a number*" $msg] $files
} -result {1 {}}

test refuse-resload-unknown-option {an unknown option is named} -body {
    lassign [refused fk::resload r1 -dev rppd -w 1 -l 2 -segments 2 -dummies 1] msg files
    list [string match "*unknown option -dummies*" $msg] $files
} -result {1 {}}

test refuse-resload-missing-segments {-segments is required} -body {
    lassign [refused fk::resload r1 -dev rppd -w 1 -l 2] msg files
    list [string match "*option -segments is required*" $msg] $files
} -result {1 {}}

test refuse-resload-keeps-old-cell {a refused call leaves a load pair of the same name as it was} -body {
    set dir [file join $tmp keep_resload]
    file mkdir $dir
    fk::config -out $dir
    fk::resload k2 -dev rppd -w 1 -l 2 -segments 2
    set f [open [file join $dir k2.spice]]; set old [read $f]; close $f
    set mt [file mtime [file join $dir k2.mag]]
    after 1100
    set rc [catch {fk::resload k2 -dev rppd -w 1 -l 2 -segments 0} msg]
    set f [open [file join $dir k2.spice]]; set new [read $f]; close $f
    list $rc [expr {$old eq $new}] [expr {[file mtime [file join $dir k2.mag]] == $mt}]
} -result {1 1 1}

cleanupTests
} e]} {
    puts "fk_refuse.test: $e\n$::errorInfo"
    exit 1
}
quit -noprompt
