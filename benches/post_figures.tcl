# ============================================================================
# post_figures.tcl -- failing and printing figures in the posts
# ============================================================================

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

proc figure {name value format} {
    if {![finite $value]} {
        fail "$name has no value"
    }
    puts [format "%s = $format" $name $value]
}
