package require Tcl 8.6

namespace eval pastrel {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $pastrel::home route.tcl]
source [file join $pastrel::home pnp_array.tcl]
source [file join $pastrel::home res_array.tcl]
source [file join $pastrel::home cap_array.tcl]
source [file join $pastrel::home cap_balance.tcl]
source [file join $pastrel::home device.tcl]
source [file join $pastrel::home mirror.tcl]
source [file join $pastrel::home pair.tcl]

package provide pastrel 1.0
