# Wire estimates take the technology LEF's own resistance and capacitance,
# because nothing judges the timing of these blocks yet.
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
