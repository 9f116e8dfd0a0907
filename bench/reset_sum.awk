function run_name(path,    name) {
    name = path
    sub(/.*\//, "", name)
    sub(/\.log$/, "", name)
    return name
}

$1 == "case" && $3 == "checks" && $5 == "unknown" && $7 == "wrong" {
    line = $0
    sub(/^case /, "", line)
    printf "%-8s case %s\n", run_name(FILENAME), line
    cases[FILENAME]++
    checks[FILENAME] += $4
    unknown[FILENAME] += $6
    wrong[FILENAME] += $8
    next
}

($1 == "unknown" || $1 == "wrong") && $2 == "case" {
    printf "%-8s %s\n", run_name(FILENAME), $0
    next
}

$1 == "result" && $2 == "cases" && $4 == "of" {
    results[FILENAME]++
    finished[FILENAME] = $3
    expected[FILENAME] = $5
    total_checks[FILENAME] = $7
    total_unknown[FILENAME] = $9
    total_wrong[FILENAME] = $11
}

END {
    bad = 0
    if (ARGC < 2) {
        print "reset: no log to read"
        bad = 1
    }
    for (i = 1; i < ARGC; i++) {
        f = ARGV[i]
        name = run_name(f)
        if (results[f] != 1) {
            printf "reset: %s has %d result lines, not one\n", name, results[f]
            bad = 1
        } else if (finished[f] != expected[f] || cases[f] != expected[f] + 0) {
            printf "reset: %s finished %d of %d cases (%d case lines)\n", name, finished[f], expected[f], cases[f]
            bad = 1
        } else if (checks[f] != total_checks[f] || unknown[f] != total_unknown[f] || wrong[f] != total_wrong[f]) {
            printf "reset: %s case lines do not add up to its result line\n", name
            bad = 1
        } else if (checks[f] == 0) {
            printf "reset: %s made no check\n", name
            bad = 1
        }
        sum_checks += checks[f]
        sum_unknown += unknown[f]
        sum_wrong += wrong[f]
    }
    if (bad) exit 1
    printf "unknown_outputs = %d\n", sum_unknown
    printf "wrong_values = %d\n", sum_wrong
    printf "checks = %d\n", sum_checks
}
