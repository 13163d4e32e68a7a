# magic batch script, the python fills in the cell list below

proc fvf_write {name} {
    save $name
    gds write $name.gds
}

proc fvf_device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    set merged [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $merged
    fvf_write $name
}

# closed p+ tap ring, contact centre lines width by height, with metal 1 on its bottom side
proc fvf_guard {name width height} {
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge $sky130::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub
        full_metal 1 viagb 100 viagt 0 viagl 0 viagr 0
    }]
    # the kit's generators draw on the internal grid, and um sizes come out doubled without it
    tech unlock *
    set saved [snap]
    snap internal
    sky130::guard_ring $width $height $parameters
    snap $saved
    tech revert
    fvf_write $name
}

proc fvf_cell {command} {
    if {[catch {uplevel #0 $command} message]} {
        puts stdout "FVF-ERROR [lindex $command 1]: $message"
    }
}

@CELLS@

quit -noprompt
