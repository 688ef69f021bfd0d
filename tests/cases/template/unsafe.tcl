set template [exec cat templates/sc8t.tcl]
