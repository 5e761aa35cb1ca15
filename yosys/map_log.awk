# ABC warns on every library without AND2, NAND2, OR2 and NOR2 that its supergate mapper may not work, which &nf does
# not use, so these two lines alone are let through
$0 == "ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate." { next }
$0 == "ABC: Some parts of the supergate-based technology mapper may not work correctly." { next }

# ABC skips a cell it cannot map without failing
/^ABC: Library / {
    if ($0 ~ /has [0-9]+ cells \(0 skipped/) {
        read = 1
    } else {
        print FILENAME ": " $0
        bad = 1
    }
}

/^SAT proof finished - no model found: SUCCESS!$/ { proved = 1 }

(/^ABC:/ && tolower($0) ~ /warning|error/) || /[Ww]arning:|ERROR:|[Ee]rror:/ {
    print FILENAME ": " $0
    bad = 1
}

END {
    if (NR == 0) print FILENAME ": empty"
    if (!read) print FILENAME ": ABC read no library"
    if (!proved) print FILENAME ": no equivalence proof"
    exit bad || !read || !proved
}
