# The size command of hydragate-sizer with a stand-in sizing model, and its place in make

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Copy of the tool whose lib/sampler is the stub, answering with a case file.
# Without an answer the copy has no sampler package at all.
proc tool_copy {{answer stub_answer_good.tcl}} {
    set tool [scratch]
    file copy [file join $::root bin] [file join $::root lib] $tool
    file mkdir [file join $tool xschem]
    file copy [file join $::root xschem xschemrc] [file join $tool xschem]
    file delete -force [file join $tool lib sampler]
    if {$answer ne ""} {
        file copy [case stub_sampler] [file join $tool lib sampler]
        file copy [case stub_answer_good.tcl] [file join $tool lib sampler good.tcl]
        answer $tool $answer
    }
    return $tool
}

proc answer {tool answer} {
    file copy -force [case $answer] [file join $tool lib sampler answer.tcl]
}

# Folder laid out like the project, with the toy cell for the sampler
proc work_copy {} {
    set work [scratch]
    foreach folder {spec sizes xschem build/char} {
        file mkdir [file join $work $folder]
    }
    file copy [case spec_good.spec] [file join $work spec frontend.spec]
    file copy [case good.tcl] [file join $work sizes sampler.tcl]
    file copy [case toy.sch] [case toy.sym] [file join $work xschem]
    return $work
}

# The stub answers for the sampler alone, so each run names its cell unless it says
# otherwise. The progress lines are taken out of stderr and kept apart.
proc size_in {work tool args} {
    if {"--cells" ni $args} {
        set args [linsert $args 0 --cells sampler]
    }
    set here [pwd]
    cd $work
    try {
        set outcome [run [info nameofexecutable] [file join $tool bin hydragate-sizer] size {*}$args]
    } finally {
        cd $here
    }
    set text [dict get $outcome stderr]
    dict set outcome progress [progress_lines $text]
    dict set outcome stderr [without_progress $text]
    return $outcome
}

proc toy_size {work tool args} {
    return [size_in $work $tool {*}$args --schematic xschem/toy.sch spec/frontend.spec]
}

# Every file and folder below a folder, hidden ones too, with bytes, time stamp and inode
proc snapshot {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        if {[file tail $path] in {. ..}} {
            continue
        }
        set name [string range $path [string length $folder/] end]
        if {[file isdirectory $path]} {
            lappend found $name/ folder
            foreach {inner entry} [snapshot $path] {
                lappend found $name/$inner $entry
            }
            continue
        }
        lappend found $name [list [slurp $path] [file mtime $path] [inode $path]]
    }
    return $found
}

# Files below a folder, hidden ones too
proc files_below {folder} {
    set names {}
    foreach {name entry} [snapshot $folder] {
        if {![string match */ $name]} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc first_line {path} {
    return [lindex [split [slurp $path] \n] 0]
}

proc set_back {work} {
    foreach name [files_below $work] {
        file mtime [file join $work $name] [expr {[clock seconds] - 100}]
    }
}

# Refusal of a run: exit code, number of error lines, whether the folder is as it was, message
proc refused {work tool args} {
    set before [snapshot $work]
    set outcome [size_in $work $tool {*}$args]
    set message [string trimright [dict get $outcome stderr] \n]
    return [list [dict get $outcome code] [llength [split $message \n]] \
        [expr {[snapshot $work] eq $before}] [dict get $outcome stdout] $message]
}

proc predictions_of {path} {
    set interpreter [interp create -safe]
    try {
        interp eval $interpreter [slurp $path]
        return [interp eval $interpreter {set predictions}]
    } finally {
        interp delete $interpreter
    }
}

set toy_command "hydragate-sizer size --cells sampler --schematic xschem/toy.sch spec/frontend.spec"

set toy_summary {
Chosen sizes

  instance  size
  --------  ------------------
  M1        0.3 / 0.13 um
  C1        2 x 20.0 um square

Worst of each check

  check     held to
  --------  --------------------------
  settling  budget 30 uV (limit 50 uV)

verdict: every check met, least margin settling at ss_hot (33 %)
}

# Sizes file text
test size-script-text {the sizes text pads each column to its widest value except where an entry ends} -body {
    sizes::script {
        M1         {w 0.3 l 0.13 ng 2 m 1}
        C1         {w 20.0 l 20.0 m 2}
        Mlong_name {w 1.25 l 0.5 ng 1 m 4}
    } "Toy sizes"
} -result {# Toy sizes
set sizes {
    M1         {w 0.3  l 0.13 ng 2 m 1}
    C1         {w 20.0 l 20.0 m 2}
    Mlong_name {w 1.25 l 0.5  ng 1 m 4}
}
}

test size-script-round-trip {the sampler's sizes read back from their text, which is the committed file after its first line} -body {
    set committed [file join $root sizes sampler.tcl]
    set sizes [sizes::read $committed]
    set text [sizes::script $sizes "first line"]
    set path [file join [scratch] sizes.tcl]
    spill $path $text
    set lines [split [slurp $committed] \n]
    list [expr {[sizes::read $path] eq $sizes}] [dict size $sizes] \
        [expr {[lrange [split $text \n] 1 end] eq [lrange $lines 1 end]}]
} -result {1 27 1}

test size-script-refusals {text that would not read back as given is refused} -body {
    lmap {sizes comment} {
        {} {}
        {M1 {w 0.3 l}} {}
        {{M 1} {w 0.3 l 0.13 ng 1 m 1}} {}
        {M1 {w {0.3 0.4} l 0.13 ng 1 m 1}} {}
        {M1 {w 0.3 l 0.13 ng 1 m 1}} "two\nlines"
        {M1 {w 0.3 l 0.13 ng 1 m 1}} "ends in \\"
    } {
        list [catch {sizes::script $sizes $comment} message] $message
    }
} -result [list \
    {1 {no sizes to write}} \
    {1 {M1: "w 0.3 l" is not a dict of parameters}} \
    {1 {instance name "M 1" is not a plain name}} \
    {1 {M1: "0.3 0.4" is not a plain word}} \
    [list 1 "the comment \"two\nlines\" does not fit on one line"] \
    {1 {the comment "ends in \" does not fit on one line}}]

# Runs with the stub
test size-help {the usage names the command and its options} -body {
    set outcome [run [info nameofexecutable] [file join $root bin hydragate-sizer] help]
    set text [dict get $outcome stdout]
    list [dict get $outcome code] [regexp -line {^  size SPEC } $text] \
        {*}[lmap option {--char --out --sizes --schematic --report --predictions --bias-predictions} {regexp -line "^  $option " $text}]
} -result {0 1 1 1 1 1 1 1 1}

test size-writes {a run writes the sizes, the schematic, the predictions and the report, and says so} -body {
    set work [work_copy]
    set outcome [toy_size $work [tool_copy]]
    set schematic [slurp [file join $work xschem toy.sch]]
    set predictions [predictions_of [file join $work build size predictions.tcl]]
    list [dict get $outcome code] [dict get $outcome stderr] \
        [regexp {^size: sampler sized in [0-9]+\.[0-9] s \(sizes/sampler.tcl rewritten, xschem/toy.sch rewritten\)\n(.*)$} \
            [dict get $outcome stdout] -> summary] $summary \
        [first_line [file join $work sizes sampler.tcl]] \
        [first_line [file join $work build size predictions.tcl]] \
        [sizes::read [file join $work sizes sampler.tcl]] \
        [regexp {name=M1\nl=0.13u\nw=0.3u\nng=2\nm=1\n} $schematic] \
        [regexp {name=C1\nmodel=cap_cmim\nw=20u\nl=20u\nm=2\n} $schematic] \
        [dict keys $predictions] [dict get $predictions ss_cold] \
        [files_below $work]
} -result [list 0 {} 1 $toy_summary "# Generated by hydragate-sizer: $toy_command" "# Generated by hydragate-sizer: $toy_command" \
    {M1 {w 0.3 l 0.13 ng 2 m 1} C1 {w 20.0 l 20.0 m 2}} 1 1 \
    {tt ss_cold ss_hot ff_cold ff_hot sf_hot fs_cold} {vdd_v 1.08 ron_ohm 6012.3 injection_c -4.2e-17} \
    {build/size/predictions.tcl build/size/report.rst build/size/report.txt sizes/sampler.tcl spec/frontend.spec xschem/toy.sch xschem/toy.sym}]

test size-report {the report has a title, the command and the specification, and a list-table a section} -body {
    set work [work_copy]
    toy_size $work [tool_copy]
    slurp [file join $work build size report.rst]
} -result "Sampler sizing report
=====================

Written by ``$toy_command`` from the specification ``spec/frontend.spec``.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - instance
     - size
   * - M1
     - 0.3 / 0.13 um
   * - C1
     - 2 x 20.0 um square

Worst of each check
-------------------

.. list-table::
   :header-rows: 1

   * - check
     - held to
   * - settling
     - budget 30 uV (limit 50 uV)

verdict: every check met, least margin settling at ss_hot (33 %)

Switch
------

.. list-table::
   :header-rows: 1

   * - device
     - w_um
     - l_um
   * - Mswitch_in
     - 0.9
     - 0.13
   * - Mswitch_out
     - 0.3
     - 0.13

Rows at tt
----------

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - note
   * - track_leakage
     - -4.2e-17
     - \\-
   * - tables
     - char
     - \\1. from \\*char\\*
   * - ron_ohm
     - 6012.3
     -
"

test size-options {options and quoted words are in the first lines, and every file goes where its option says} -body {
    set work [work_copy]
    file mkdir [file join $work tables]
    set outcome [size_in $work [tool_copy] --char tables --sizes sizes/other.tcl --report out/report.rst \
        --predictions {out folder/predictions.tcl} --schematic xschem/toy.sch spec/frontend.spec]
    set report [slurp [file join $work out report.rst]]
    list [dict get $outcome code] [dict get $outcome stderr] \
        [first_line [file join $work sizes other.tcl]] \
        [first_line [file join $work {out folder} predictions.tcl]] \
        [regexp {\n     - tables\n} $report] [expr {[slurp [file join $work sizes sampler.tcl]] eq [slurp [case good.tcl]]}] \
        [files_below $work]
} -result [list 0 {} \
    "# Generated by hydragate-sizer: hydragate-sizer size --cells sampler --char tables --sizes sizes/other.tcl --report out/report.rst --predictions 'out folder/predictions.tcl' --schematic xschem/toy.sch spec/frontend.spec" \
    "# Generated by hydragate-sizer: hydragate-sizer size --cells sampler --char tables --sizes sizes/other.tcl --report out/report.rst --predictions 'out folder/predictions.tcl' --schematic xschem/toy.sch spec/frontend.spec" \
    1 1 \
    {{out folder/predictions.tcl} out/report.rst out/report.txt sizes/other.tcl sizes/sampler.tcl spec/frontend.spec xschem/toy.sch xschem/toy.sym}]

# The output of a run whose sizes and schematic stay as they were, or what differs
proc unchanged_output {stdout} {
    set pattern {^size: sampler sized in [0-9]+\.[0-9] s \(sizes/sampler.tcl unchanged, xschem/toy.sch unchanged\)\n(.*)$}
    if {![regexp $pattern $stdout -> summary]} {
        return "no unchanged line first: $stdout"
    }
    if {$summary ne $::toy_summary} {
        return "the summary after it differs: $summary"
    }
    return {}
}

test size-again {a second run with the same answer leaves every file, its time stamp and its inode} -body {
    set work [work_copy]
    set tool [tool_copy]
    toy_size $work $tool
    set_back $work
    set before [snapshot $work]
    set outcome [toy_size $work $tool]
    list [dict get $outcome code] [dict get $outcome stderr] [unchanged_output [dict get $outcome stdout]] \
        [expr {[snapshot $work] eq $before}]
} -result {0 {} {} 1}

proc one_change {tool} {
    set work [work_copy]
    toy_size $work $tool
    set_back $work
    set before [dict create {*}[snapshot $work]]
    set good [slurp [case stub_answer_good.tcl]]
    spill [file join $tool lib sampler answer.tcl] [string map {"ron_ohm 6012.3 injection_c" "ron_ohm 5000 injection_c"} $good]
    set outcome [toy_size $work $tool]
    set after [dict create {*}[snapshot $work]]
    list [dict get $outcome code] [unchanged_output [dict get $outcome stdout]] \
        [lmap name [files_below $work] {expr {[dict get $before $name] eq [dict get $after $name] ? "same" : "new"}}]
}

test size-one-change {a new answer replaces only the files whose bytes change} -body {
    one_change [tool_copy]
} -result {0 {} {new same same same same same same}}

test size-unchanged-planted {with the summary left out while a file is unchanged (size_summary_dropped.patch), size-again and size-one-change fail} -body {
    set tool [tool_copy]
    apply_patch $tool [case size_summary_dropped.patch]
    set work [work_copy]
    toy_size $work $tool
    set_back $work
    set again [unchanged_output [dict get [toy_size $work $tool] stdout]]
    list [string match "the summary after it differs: *" $again] [string match "the summary after it differs: *" [lindex [one_change $tool] 1]]
} -result {1 1}

test size-report-text {the plain-text report beside the report has the same sections} -body {
    set work [work_copy]
    toy_size $work [tool_copy]
    slurp [file join $work build size report.txt]
} -result "Sampler sizing report
=====================

Written by $toy_command from the specification spec/frontend.spec.
[string trimright $toy_summary \n]

Switch

  device       w_um  l_um
  -----------  ----  ----
  Mswitch_in   0.9   0.13
  Mswitch_out  0.3   0.13

Rows at tt

  row            figure    note
  -------------  --------  --------------
  track_leakage  -4.2e-17  -
  tables         char      1. from *char*
  ron_ohm        6012.3
"

test size-spec-first {options may follow the specification} -body {
    set work [work_copy]
    set outcome [size_in $work [tool_copy] spec/frontend.spec --schematic xschem/toy.sch]
    list [dict get $outcome code] [dict get $outcome stderr] \
        [first_line [file join $work sizes sampler.tcl]]
} -result {0 {} {# Generated by hydragate-sizer: hydragate-sizer size --cells sampler spec/frontend.spec --schematic xschem/toy.sch}}

# Work copy under git, everything committed
proc git_work {} {
    set work [work_copy]
    set here [pwd]
    cd $work
    try {
        exec git init -q
        exec git add -A
        exec git -c user.name=test -c user.email=test@example.com commit -q -m work
    } finally {
        cd $here
    }
    return $work
}

proc git_status {work} {
    return [exec git -C $work status --porcelain]
}

test size-out {--out writes every output into its folder and leaves the committed files} -body {
    set work [git_work]
    set variant [scratch]
    file copy [case spec_good.spec] [file join $variant copy.spec]
    set out [file join $variant out]
    file mkdir $out
    set outcome [size_in $work [tool_copy] --out $out --schematic xschem/toy.sch [file join $variant copy.spec]]
    set schematic [slurp [file join $out toy.sch]]
    list [dict get $outcome code] [dict get $outcome stderr] [git_status $work] \
        [regexp {\(\S+/out/sampler.tcl written, \S+/out/toy.sch written\)} [dict get $outcome stdout]] \
        [files_below $out] [sizes::read [file join $out sampler.tcl]] \
        [regexp {name=M1\nl=0.13u\nw=0.3u\nng=2\nm=1\n} $schematic] \
        [expr {[slurp [file join $out toy.sym]] eq [slurp [case toy.sym]]}]
} -result {0 {} {} 1 {predictions.tcl report.rst report.txt sampler.tcl toy.sch toy.sym} {M1 {w 0.3 l 0.13 ng 2 m 1} C1 {w 20.0 l 20.0 m 2}} 1 1}

test size-out-missing {a missing --out folder fails with its name and writes nothing} -body {
    set work [git_work]
    set variant [scratch]
    set before [snapshot $variant]
    set result [refused $work [tool_copy] --out [file join $variant out] --schematic xschem/toy.sch spec/frontend.spec]
    list {*}[lrange $result 0 3] [string map [list $variant VARIANT] [lindex $result 4]] \
        [expr {[snapshot $variant] eq $before}] [git_status $work]
} -result {1 1 1 {} {hydragate-sizer: VARIANT/out: no such folder} 1 {}}

# Root may write anywhere, so the tool then runs as nobody
proc unprivileged {} {
    if {[exec id -u] == 0} {
        return {setpriv --reuid=65534 --regid=65534 --clear-groups}
    }
    return {}
}

test size-out-unwritable {an --out folder that can't be written fails with its name and writes nothing} -body {
    set work [work_copy]
    set tool [tool_copy]
    set out [file join [scratch] out]
    file mkdir $out
    file attributes $out -permissions 0555
    set before [list [snapshot $work] [snapshot $out]]
    set here [pwd]
    cd $work
    try {
        set outcome [run {*}[unprivileged] [info nameofexecutable] [file join $tool bin hydragate-sizer] size \
            --out $out --schematic xschem/toy.sch spec/frontend.spec]
    } finally {
        cd $here
        file attributes $out -permissions 0755
    }
    list [dict get $outcome code] [string map [list $out OUT] [string trim [dict get $outcome stderr]]] \
        [expr {[list [snapshot $work] [snapshot $out]] eq $before}]
} -result {1 {hydragate-sizer: OUT: can't write in this folder} 1}

test size-committed-note {rewriting files that git tracks asks for a commit} -body {
    set work [git_work]
    set outcome [toy_size $work [tool_copy]]
    list [dict get $outcome code] [dict get $outcome stderr] \
        [regexp -line {^size: rewrote sizes/sampler.tcl and xschem/toy.sch, which git tracks, so commit them with the specification$} \
            [dict get $outcome stdout]]
} -result {0 {} 1}

test size-committed-variant {sizing another specification into the committed files says so} -body {
    set work [git_work]
    file copy [file join $work spec frontend.spec] [file join $work spec variant.spec]
    set outcome [size_in $work [tool_copy] --schematic xschem/toy.sch spec/variant.spec]
    list [dict get $outcome code] [string trim [dict get $outcome stderr]] \
        [regexp -line {^size: rewrote} [dict get $outcome stdout]]
} -result {0 {size: warning: spec/variant.spec is not the project's spec/frontend.spec, and this run rewrote the committed sizes/sampler.tcl and xschem/toy.sch from it (git checkout restores them, and --out FOLDER sizes a variant elsewhere)} 0}

test size-untracked-quiet {files that git does not track need no note} -body {
    set work [work_copy]
    file copy [file join $work spec frontend.spec] [file join $work spec variant.spec]
    set outcome [size_in $work [tool_copy] --schematic xschem/toy.sch spec/variant.spec]
    list [dict get $outcome code] [dict get $outcome stderr] [regexp -line {^size: (rewrote|warning)} [dict get $outcome stdout]]
} -result {0 {} 0}

# Failures leave the folder as it was
test size-model-fails {a sizing failure gives its message on one line and leaves every file} -body {
    set work [work_copy]
    set tool [tool_copy]
    toy_size $work $tool
    answer $tool stub_answer_fails.tcl
    refused $work $tool --schematic xschem/toy.sch spec/frontend.spec
} -result {1 1 1 {} {hydragate-sizer: no sizes meet track_leakage: the closest point, Mswitch_in w 0.3 um, leaks 2.4 nA at ff_hot against 2.0 nA}}

test size-model-crash {an error of the model without its error code is named as a failure of sampler::size} -body {
    refused [work_copy] [tool_copy stub_answer_crash.tcl] --schematic xschem/toy.sch spec/frontend.spec
} -result {1 1 1 {} {hydragate-sizer: sampler::size failed: can't read "width": no such variable}}

test size-no-model {a tool without the sampler package is refused} -body {
    refused [work_copy] [tool_copy ""] --schematic xschem/toy.sch spec/frontend.spec
} -result {1 1 1 {} {hydragate-sizer: the sizing model can't be loaded: can't find package sampler}}

test size-write-sizes-fails {sizes that the schematic refuses leave every file, and the new folder goes again} -body {
    refused [work_copy] [tool_copy stub_answer_extra_device.tcl] --schematic xschem/toy.sch spec/frontend.spec
} -result {1 1 1 {} {hydragate-sizer: the new sizes can't be written into xschem/toy.sch: xschem/toy.sch: no instance M2 for the sizes in sizes/sampler.tcl}}

test size-write-sizes-fails-after-run {sizes that the schematic refuses leave the files of an earlier run} -body {
    set work [work_copy]
    set tool [tool_copy]
    toy_size $work $tool
    answer $tool stub_answer_extra_device.tcl
    lrange [refused $work $tool --schematic xschem/toy.sch spec/frontend.spec] 0 2
} -result {1 1 1}

test size-garbled {an answer that is garbled or off the grid is refused, and nothing is written} -body {
    lmap answer {stub_answer_no_report.tcl stub_answer_no_summary.tcl stub_answer_two_line_summary.tcl
            stub_answer_short_row.tcl stub_answer_word_prediction.tcl stub_answer_off_grid.tcl
            stub_answer_no_checks.tcl stub_answer_word_check.tcl stub_answer_short_check.tcl} {
        refused [work_copy] [tool_copy $answer] --schematic xschem/toy.sch spec/frontend.spec
    }
} -result [list \
    {1 1 1 {} {hydragate-sizer: sampler::size returned no report}} \
    {1 1 1 {} {hydragate-sizer: sampler::size returned no summary}} \
    {1 1 1 {} {hydragate-sizer: sampler::size returned a cell that spans lines in the summary section "Chosen sizes"}} \
    {1 1 1 {} {hydragate-sizer: sampler::size returned a row of 2 cells in the report section "Switch" of 3 columns}} \
    {1 1 1 {} {hydragate-sizer: sampler::size returned ron_ohm high at tt, which is not a number}} \
    {1 1 1 {} {hydragate-sizer: the new sizes for sizes/sampler.tcl don't read back: M1: w 0.302 is not on the 5 nm grid}} \
    {1 1 1 {} {hydragate-sizer: sampler::size returned no checks}} \
    {1 1 1 {} {hydragate-sizer: sampler::size returned a garbled check row "settling ss_hot 125 twenty 30e-6 50e-6 V": value "twenty" is not a number}} \
    {1 1 1 {} {hydragate-sizer: sampler::size returned a garbled check row "settling ss_hot 125 20e-6 30e-6 50e-6" does not have 7 or 8 fields}}]

test size-progress {each cell's sizing prints a line on stderr as it starts and as it ends} -body {
    set outcome [toy_size [work_copy] [tool_copy]]
    list [dict get $outcome code] [llength [dict get $outcome progress]] \
        [regexp {^size: sizing the sampler$} [lindex [dict get $outcome progress] 0]] \
        [regexp {^size: sampler sized in [0-9]+\.[0-9] s$} [lindex [dict get $outcome progress] 1]]
} -result {0 2 1 1}

test size-progress-failure {a sizing that fails prints its start line and then the failure} -body {
    set tool [tool_copy stub_answer_fails.tcl]
    set outcome [toy_size [work_copy] $tool]
    list [dict get $outcome code] [dict get $outcome progress]
} -result {1 {{size: sizing the sampler}}}

# Runs with PDK_ROOT unset ("") or set to kit, whose stderr is kept whole
proc size_with_kit {work tool kit args} {
    set prefix [expr {$kit eq "" ? {env -u PDK_ROOT} : [list env PDK_ROOT=$kit]}]
    set here [pwd]
    cd $work
    try {
        return [run {*}$prefix [info nameofexecutable] [file join $tool bin hydragate-sizer] size --cells sampler {*}$args]
    } finally {
        cd $here
    }
}

test size-no-kit {without the kit, size fails before any sizing and leaves --out empty} -body {
    set work [work_copy]
    set tool [tool_copy]
    set empty [scratch]
    set other [scratch]
    file mkdir [file join $other nokit libs.tech ngspice models]
    lmap kit [list "" $empty $other] {
        set out [file join [scratch] out]
        file mkdir $out
        set before [snapshot $work]
        set outcome [size_with_kit $work $tool $kit --out $out --schematic xschem/toy.sch spec/frontend.spec]
        list [dict get $outcome code] [string map [list $empty EMPTY $other OTHER] [dict get $outcome stderr]] \
            [files_below $out] [expr {[snapshot $work] eq $before}]
    }
} -result [list \
    [list 1 "hydragate-sizer: PDK_ROOT is not set, and the ihp-sg13g2 models live under it\n" {} 1] \
    [list 1 "hydragate-sizer: PDK_ROOT (EMPTY) holds no ihp-sg13g2 kit\n" {} 1] \
    [list 1 "hydragate-sizer: PDK_ROOT (OTHER) holds no ihp-sg13g2 kit\n" {} 1]]

test size-arguments {a missing or extra specification, a bad option and missing inputs are refused on one line} -body {
    set work [work_copy]
    set tool [tool_copy]
    file mkdir [file join $work folder]
    lmap arguments {
        {--schematic xschem/toy.sch}
        {--schematic xschem/toy.sch spec/frontend.spec spec/frontend.spec}
        {--bogus 1 --schematic xschem/toy.sch spec/frontend.spec}
        {--schematic xschem/toy.sch --char}
        {--schematic xschem/toy.sch spec/nothing.spec}
        {--char nothing --schematic xschem/toy.sch spec/frontend.spec}
        {--schematic xschem/nothing.sch spec/frontend.spec}
        {--report folder --schematic xschem/toy.sch spec/frontend.spec}
        {--predictions sizes/sampler.tcl --schematic xschem/toy.sch spec/frontend.spec}
        {--sizes sizes/sampler.txt --schematic xschem/toy.sch spec/frontend.spec}
        {--report out/report.txt --schematic xschem/toy.sch spec/frontend.spec}
        {--predictions build/size/report.txt --schematic xschem/toy.sch spec/frontend.spec}
        {--out nothing --schematic xschem/toy.sch spec/frontend.spec}
        {--out sizes/sampler.tcl --schematic xschem/toy.sch spec/frontend.spec}
        {--out folder --sizes sizes/other.tcl --schematic xschem/toy.sch spec/frontend.spec}
        {--out folder --schematic xschem/nothing.sch spec/frontend.spec}
        {--cells sampler,amplifier --schematic xschem/toy.sch spec/frontend.spec}
        {--cells sampler,sampler --schematic xschem/toy.sch spec/frontend.spec}
        {--bias-sizes sizes/bias.tcl --schematic xschem/toy.sch spec/frontend.spec}
        {--bias-predictions build/size/bias_predictions.tcl --schematic xschem/toy.sch spec/frontend.spec}
    } {
        refused $work $tool {*}$arguments
    }
} -result [list \
    {1 1 1 {} {hydragate-sizer: size takes one specification file (see hydragate-sizer help)}} \
    {1 1 1 {} {hydragate-sizer: size takes one specification file (see hydragate-sizer help)}} \
    {1 1 1 {} {hydragate-sizer: unknown option --bogus (see hydragate-sizer help)}} \
    {1 1 1 {} {hydragate-sizer: --char needs a value}} \
    {1 1 1 {} {hydragate-sizer: spec/nothing.spec: no such file}} \
    {1 1 1 {} {hydragate-sizer: nothing: no table folder (hydragate-sizer characterise writes it)}} \
    {1 1 1 {} {hydragate-sizer: xschem/nothing.sch: no such schematic}} \
    {1 1 1 {} {hydragate-sizer: folder: not a regular file}} \
    {1 1 1 {} {hydragate-sizer: the sizes, schematic, report and predictions must be four different files}} \
    {1 1 1 {} {hydragate-sizer: --sizes must name a .tcl file and --schematic a .sch file}} \
    {1 1 1 {} {hydragate-sizer: --report must name a .rst file, because its plain-text copy goes beside it as .txt}} \
    {1 1 1 {} {hydragate-sizer: build/size/report.txt: the plain-text report would take the place of another output}} \
    {1 1 1 {} {hydragate-sizer: nothing: no such folder}} \
    {1 1 1 {} {hydragate-sizer: sizes/sampler.tcl: not a folder}} \
    {1 1 1 {} {hydragate-sizer: --out can't be given with --sizes, because --out names every file}} \
    {1 1 1 {} {hydragate-sizer: xschem/nothing.sch: no such schematic}} \
    {1 1 1 {} {hydragate-sizer: --cells: unknown cell "amplifier" (give sampler, bias)}} \
    {1 1 1 {} {hydragate-sizer: --cells names a cell twice}} \
    {1 1 1 {} {hydragate-sizer: --bias-sizes belongs to the bias cell, which --cells leaves out}} \
    {1 1 1 {} {hydragate-sizer: --bias-predictions belongs to the bias cell, which --cells leaves out}}]

# make
proc make_in {folder args} {
    set here [pwd]
    cd $folder
    try {
        return [run env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS {*}$args]
    } finally {
        cd $here
    }
}

# Copy with the Makefile and empty stand-ins, everything built except the sizing
proc make_copy {} {
    set copy [scratch]
    file copy [file join $::root Makefile] $copy
    set old [expr {[clock seconds] - 100}]
    foreach file {spec/frontend.spec bin/hydragate-sizer bin/write-sizes bin/netlist xschem/xschemrc
            xschem/sampler.sch sizes/sampler.tcl xschem/bias.sch sizes/bias.tcl
            xschem/frontend.sch rtl/dem_sequencer.v
            layout/sampler.tcl layout/draw.tcl layout/bias.tcl layout/extblock.py lib/sizes/sizes.tcl} {
        file mkdir [file dirname [file join $copy $file]]
        close [open [file join $copy $file] w]
        file mtime [file join $copy $file] $old
    }
    foreach file {build/char/.done build/netlist/sampler.spice build/netlist/bias.spice build/netlist/frontend.spice
            build/rtl/dem_sequencer.so build/gds/sampler.gds build/gds/bias.gds} {
        file mkdir [file dirname [file join $copy $file]]
        close [open [file join $copy $file] w]
    }
    return $copy
}

# Recipe lines that make -n prints for a target, in order, without make's own lines
proc planned {copy target} {
    set outcome [make_in $copy make -n $target]
    set lines {}
    foreach line [split [dict get $outcome stdout] \n] {
        if {[regexp {^(bin/\S+|make|tclsh) } $line -> label]} {
            lappend lines $label
        } elseif {[string match "if magic *" $line]} {
            lappend lines magic
        } elseif {[string match "* layout/extblock.py *" $line]} {
            lappend lines extblock
        }
    }
    return [list [dict get $outcome code] $lines]
}

test size-make-all {make sizes after the tables and before the netlist and the layout} -body {
    planned [make_copy] all
} -result {0 {bin/hydragate-sizer bin/write-sizes bin/netlist bin/write-sizes bin/netlist bin/netlist magic magic extblock}}

test size-make-sized {make leaves the views alone once the sizing is newer than its inputs} -body {
    set copy [make_copy]
    file mkdir [file join $copy build size]
    close [open [file join $copy build size .done] w]
    foreach file {build/netlist/sampler.spice build/netlist/bias.spice build/netlist/frontend.spice
            build/gds/sampler.gds build/gds/bias.gds} {
        file mtime [file join $copy $file] [expr {[clock seconds] + 10}]
    }
    planned $copy all
} -result {0 {}}

test size-make-tool {a change of a library file of the tool sizes again} -body {
    set copy [make_copy]
    file mkdir [file join $copy build size] [file join $copy lib sampler]
    close [open [file join $copy build size .done] w]
    close [open [file join $copy lib sampler sampler.tcl] w]
    file mtime [file join $copy lib sampler sampler.tcl] [expr {[clock seconds] + 10}]
    lindex [planned $copy all] 1 0
} -result bin/hydragate-sizer

test size-make-views {make views builds the netlist and the layout from the sizes as they are, without sizing} -body {
    set copy [make_copy]
    foreach file {sizes/sampler.tcl sizes/bias.tcl} {
        file mtime [file join $copy $file] [expr {[clock seconds] + 10}]
    }
    planned $copy views
} -result {0 {make bin/write-sizes bin/netlist bin/write-sizes bin/netlist bin/netlist magic magic extblock}}

# Under make -n the first sub-make builds nothing, so make test plans the build again
test size-make-check {make check builds, sizing included, before it runs the tests} -body {
    lindex [planned [make_copy] check] 1
} -result {make bin/hydragate-sizer bin/write-sizes bin/netlist bin/write-sizes bin/netlist bin/netlist magic magic extblock make bin/hydragate-sizer bin/write-sizes bin/netlist bin/write-sizes bin/netlist bin/netlist magic magic extblock tclsh}

finish
