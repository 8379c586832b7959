# ----------------------------------------------------------------------
# extract.tcl  C-only extraction of one standard cell
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

foreach name {CELL MAG_DIR OUT_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}

set cell    $::env(CELL)
set mag     [file join $::env(MAG_DIR) $cell.mag]
set out_dir $::env(OUT_DIR)
set ext     [file join $out_dir $cell.ext]
set spice   [file join $out_dir $cell.spice]

# load makes a new empty cell when the file is absent, so check first
if {![file isfile $mag]} {
    fail "layout $mag not found"
}

# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

# Magic reports an unreadable layout or an unwritable folder only as a
# warning, so the outputs are removed beforehand and checked afterwards.
if {[catch {
    file mkdir $out_dir
    file delete -force $ext $spice

    load $mag
    select top cell

    extract path $out_dir
    extract no resistance
    extract all
    if {![file isfile $ext]} {
        error "extraction wrote no $ext"
    }

    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $spice
    if {![file isfile $spice] || [file size $spice] == 0} {
        error "ext2spice wrote no $spice"
    }
} message]} {
    fail "$cell: $message"
}

quit -noprompt
