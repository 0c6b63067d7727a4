# Specification reader

namespace eval cunlink::spec {
    variable designs {supply_tile}
    variable kit ihp-sg13g2

    # Keep in step with the corner table of signoff/cunlink.limits.toml.
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}

    # hv MOS rating
    variable vdd_max 3.6

    variable keys {design kit vdd vout load corners transformer}
    variable load_keys {min max}
    variable transformer_keys {lp ls k rp rs cp}

    variable scale_exponents {
        f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9
    }
}

# Raise a specification error
proc cunlink::spec::Reject {path message} {
    return -code error -errorcode {CUNLINK SPEC} "$path: $message"
}

# Fold a value onto one short line
proc cunlink::spec::Clip {value} {
    set text [regsub -all {\s+} [string trim $value] " "]
    if {[string length $text] > 60} {
        set text "[string range $text 0 56]..."
    }
    return $text
}

# Show a value, braced when it has several words
proc cunlink::spec::Show {value} {
    set text [Clip $value]
    if {$text eq "" || [string first " " $text] >= 0} {
        return "{$text}"
    }
    return $text
}

# Parse a number with an optional SPICE scale suffix
#
# A suffix is appended as a decimal exponent rather than multiplied in, so 8n
# reads as exactly the same double as 8e-9. Tcl's own number parsing is not
# used because it takes 010 as octal and accepts hex, Inf and NaN.
proc cunlink::spec::number {text} {
    variable scale_exponents
    set mantissa {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
    if {[regexp "^($mantissa)(?:\[eE\](\[+-\]?\[0-9\]+))?\$" $text -> digits exponent]} {
        if {$exponent eq ""} {
            set exponent 0
        }
    } elseif {[regexp -nocase "^($mantissa)(meg|\[fpnumkg\])\$" $text -> digits suffix]} {
        set exponent [dict get $scale_exponents [string tolower $suffix]]
    } else {
        return ""
    }
    set value [scan "${digits}e$exponent" %g]
    if {!(abs($value) <= 1.7976931348623157e308)} {
        return ""
    }
    return $value
}

# Name the entry where list parsing breaks
#
# The fault lies in the entry that starts after the longest run of leading
# lines that still parses, which also covers entries spread over several lines.
proc cunlink::spec::Broken {path text problem} {
    set lines [split $text \n]
    set good 0
    for {set count 1} {$count < [llength $lines]} {incr count} {
        if {![catch {llength [join [lrange $lines 0 [expr {$count - 1}]] \n]}]} {
            set good $count
        }
    }
    set line [string trim [lindex $lines $good]]
    if {$line eq ""} {
        Reject $path "not a well-formed dict ($problem)"
    }
    Reject $path "line [incr good] is not a well-formed entry ($problem): [Clip $line]"
}

# Name the key that lacks a value
proc cunlink::spec::Unpaired {path prefix text known} {
    set words $text
    for {set index 0} {$index < [llength $words]} {incr index 2} {
        set key [lindex $words $index]
        set next [expr {$index + 1}]
        if {$key in $known && ($next == [llength $words] || [lindex $words $next] in $known)} {
            Reject $path "$prefix$key has no value"
        }
    }
    if {$prefix eq ""} {
        Reject $path "not a well-formed dict ([llength $words] words, an odd count)"
    }
    Reject $path "[string trimright $prefix .] = [Show $text] is not a well-formed dict ([llength $words] words, an odd count)"
}

# Split an entry into a dict of known keys
proc cunlink::spec::Pairs {path prefix text known} {
    if {[catch {llength $text} problem]} {
        if {$prefix eq ""} {
            Broken $path $text $problem
        }
        Reject $path "[string trimright $prefix .] = [Show $text] is not a well-formed dict ($problem)"
    }
    if {[llength $text] % 2} {
        Unpaired $path $prefix $text $known
    }

    # Reject repeats and strangers
    set pairs [dict create]
    foreach {key value} $text {
        if {[dict exists $pairs $key]} {
            Reject $path "$prefix[Show $key] is given twice ([Show [dict get $pairs $key]] and [Show $value])"
        }
        if {$key ni $known} {
            Reject $path "$prefix[Show $key] = [Show $value] is not a known key (known: $known)"
        }
        dict set pairs $key $value
    }

    # Require every key
    foreach key $known {
        if {![dict exists $pairs $key]} {
            Reject $path "$prefix$key is missing"
        }
    }
    return $pairs
}

# Read one numeric entry
proc cunlink::spec::Value {path name text} {
    set value [number $text]
    if {$value eq ""} {
        Reject $path "$name = [Show $text] is not a readable number"
    }
    return $value
}

# Read and check a specification file
proc cunlink::spec::load {path} {
    variable designs
    variable kit
    variable corners
    variable vdd_max
    variable keys
    variable load_keys
    variable transformer_keys

    # Read the text
    if {![file isfile $path]} {
        if {[file exists $path]} {
            Reject $path "cannot be read (not a regular file)"
        }
        Reject $path "cannot be read (no such file)"
    }
    if {[catch {open $path r} channel]} {
        Reject $path "cannot be read ([lindex $::errorCode end])"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # Blank the comment lines
    #
    # Comment lines are blanked before the list is parsed, so a comment inside
    # a braced entry is removed too and its braces are never counted. Blanking
    # rather than dropping keeps the line numbers of the file.
    set kept {}
    foreach line [split $text \n] {
        if {[string match #* [string trimleft $line]]} {
            set line ""
        }
        lappend kept $line
    }
    set raw [Pairs $path "" [join $kept \n] $keys]

    # Check the names
    set design [dict get $raw design]
    if {$design ni $designs} {
        Reject $path "design = [Show $design] is not a known design (known: $designs)"
    }
    if {[dict get $raw kit] ne $kit} {
        Reject $path "kit = [Show [dict get $raw kit]] is not supported (only $kit)"
    }

    # Check the supply
    set vdd [Value $path vdd [dict get $raw vdd]]
    if {!($vdd > 0 && $vdd <= $vdd_max)} {
        Reject $path "vdd = [Show [dict get $raw vdd]] is outside 0 to $vdd_max (0 excluded)"
    }
    set vout [Value $path vout [dict get $raw vout]]
    if {!($vout > 0)} {
        Reject $path "vout = [Show [dict get $raw vout]] is not above 0"
    }
    if {!($vout < $vdd)} {
        Reject $path "vout = [Show [dict get $raw vout]] is not below vdd = [Show [dict get $raw vdd]]"
    }

    # Check the load range
    set given [Pairs $path load. [dict get $raw load] $load_keys]
    set load [dict create]
    foreach key $load_keys {
        dict set load $key [Value $path load.$key [dict get $given $key]]
    }
    if {!([dict get $load min] >= 0)} {
        Reject $path "load.min = [Show [dict get $given min]] is below 0"
    }
    if {!([dict get $load max] > 0)} {
        Reject $path "load.max = [Show [dict get $given max]] is not above 0"
    }
    if {!([dict get $load min] <= [dict get $load max])} {
        Reject $path "load.min = [Show [dict get $given min]] is above load.max = [Show [dict get $given max]]"
    }

    # Check the corners
    set list [dict get $raw corners]
    if {[catch {llength $list} problem]} {
        Reject $path "corners = [Show $list] is not a well-formed list ($problem)"
    }
    if {[llength $list] == 0} {
        Reject $path "corners = [Show $list] is empty"
    }
    set seen {}
    foreach corner $list {
        if {$corner ni $corners} {
            Reject $path "corners = [Show $list] names [Show $corner], which is not a known corner (known: $corners)"
        }
        if {$corner in $seen} {
            Reject $path "corners = [Show $list] names [Show $corner] twice"
        }
        lappend seen $corner
    }

    # Check the transformer
    set given [Pairs $path transformer. [dict get $raw transformer] $transformer_keys]
    set transformer [dict create]
    foreach key $transformer_keys {
        dict set transformer $key [Value $path transformer.$key [dict get $given $key]]
    }
    foreach key {lp ls} {
        if {!([dict get $transformer $key] > 0)} {
            Reject $path "transformer.$key = [Show [dict get $given $key]] is not above 0"
        }
    }
    set k [dict get $transformer k]
    if {!($k > 0 && $k < 1)} {
        Reject $path "transformer.k = [Show [dict get $given k]] is outside 0 to 1 (both excluded)"
    }
    foreach key {rp rs cp} {
        if {!([dict get $transformer $key] >= 0)} {
            Reject $path "transformer.$key = [Show [dict get $given $key]] is below 0"
        }
    }

    return [dict create design $design kit $kit vdd $vdd vout $vout \
        load $load corners $seen transformer $transformer]
}
