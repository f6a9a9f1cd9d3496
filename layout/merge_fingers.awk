# Merged units as fingers
#
# Magic writes a merged group as one unit with M=N and lumps the whole node's junction area on
# it, which ngspice would then count N times. Rewrite each group as the schematic writes it
# (w = N units, ng = N) and leave the junction areas to the model, as in the schematic.
#
# Magic lists the coupling capacitors in an order that changes from one extraction of the same
# layout to the next, and ngspice's results move with the order of the elements: two clean-clone
# CI runs of the same circuits (revisions 66a0f22 and 1fe9f19) read 46.15 and 46.31 dB at 200 kHz
# at typical (Design failures, "Extraction order moved the figures"). Each capacitor is written with its two nodes in sorted
# order, and the capacitors in sorted order, numbered anew, before the subcircuit ends.
/^X/ {
    count = 1
    line = ""
    for (field = 1; field <= NF; field++) {
        if ($field ~ /^M=/) { count = substr($field, 3); continue }
        if ($field ~ /^(ad|as|pd|ps)=/) continue
        line = line (line == "" ? "" : " ") $field
    }
    if (count > 1) {
        match(line, /w=[0-9.]+u/)
        width = substr(line, RSTART + 2, RLENGTH - 3) * count
        line = substr(line, 1, RSTART - 1) sprintf("w=%gu", width) substr(line, RSTART + RLENGTH) " ng=" count
    }
    print line
    next
}
/^C/ {
    low = $2; high = $3
    if (high < low) { low = $3; high = $2 }
    caps[++ncaps] = low " " high " " $4
    next
}
/^\.ends/ {
    for (i = 2; i <= ncaps; i++) {
        key = caps[i]
        for (j = i - 1; j >= 1 && caps[j] > key; j--) caps[j + 1] = caps[j]
        caps[j + 1] = key
    }
    for (i = 1; i <= ncaps; i++) print "C" (i - 1) " " caps[i]
    ncaps = 0
}
{ print }
