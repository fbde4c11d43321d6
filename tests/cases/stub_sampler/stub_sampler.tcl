# Deliberate test stand-in for the sizing model. The tests copy it into a scratch copy
# of the tool as lib/sampler, with the answer to give in answer.tcl beside it.

namespace eval sampler {
    variable folder [file dirname [file normalize [info script]]]
}

proc sampler::size {specification char} {
    variable folder
    if {![dict exists $specification corners]} {
        error "stub sampler: \"$specification\" is not a specification"
    }
    if {![file isdirectory $char]} {
        error "stub sampler: $char is not a folder"
    }
    source [file join $folder answer.tcl]
    return $answer
}

package provide sampler 1.0
