namespace eval aursar::sizes {}

# read a key/value sizes file; '#' starts a comment line
proc aursar::sizes::read {path} {
    if {![file readable $path]} {
        error "sizes file $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc aursar::sizes::parse {text path} {
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "$path:$number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {![string is double -strict $value]} {
            error "$path:$number: $key is not a number: '$value'"
        }
        if {[dict exists $sizes $key]} {
            error "$path:$number: $key given twice"
        }
        dict set sizes $key $value
    }
    return $sizes
}

proc aursar::sizes::need {sizes args} {
    foreach key $args {
        if {![dict exists $sizes $key]} {
            error "sizes lack the key $key"
        }
    }
}

package provide aursar::sizes 0.1
