# Merged units as fingers
#
# Magic writes a merged group as one unit with M=N and lumps the whole node's junction area on
# it, which ngspice would then count N times. Rewrite each group as the schematic writes it
# (w = N units, ng = N) and leave the junction areas to the model, as in the schematic.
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
{ print }
