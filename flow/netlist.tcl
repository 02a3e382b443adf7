# Routed netlist check

# Compare the instances of a written netlist with the loaded block, master by master
# Fails on a block without taps or fillers, so that a netlist written before filler placement is caught.
proc check_routed_netlist {path} {
    set placed [dict create]
    foreach instance [[ord::get_db_block] getInsts] {
        dict incr placed [[$instance getMaster] getName]
    }
    foreach kind {tap fill} {
        if {[llength [dict filter $placed key "atoll_${kind}_*"]] == 0} {
            error "the block has no $kind instance"
        }
    }
    if {[catch {open $path} stream]} {
        error "cannot read the netlist $path"
    }
    set netlist [read $stream]
    close $stream

    # Count each master's instance lines
    set found 0
    dict for {master count} $placed {
        set written [regexp -all -line "^\\s*$master\\s+\\S+\\s*\\(" $netlist]
        if {$written != $count} {
            error "$path has $written instances of $master, the block $count"
        }
        incr found $written
        puts "block: routed netlist holds $count instances of $master"
    }
    set lines [regexp -all -line {^\s*\w+\s+\S+\s*\(} $netlist]
    if {$lines != $found + 1} {
        error "$path has [expr {$lines - 1}] instance lines, the block $found instances"
    }
}
