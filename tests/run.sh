# Test and sign-off run
#
#   bash tests/run.sh CONFIG ...
#
# Runs the project's own tests, then signoff run on each configuration, and
# prints the pending list. Fails when a test or a sign-off fails.

set -u
status=0

# Stages with their budgets
source "$(dirname "$0")/stages.sh"

# Listed miss
# A failing stage whose key stands in signoff/pending is printed as a listed
# miss and does not fail the run. A listed stage that passes fails it, so
# that its row is removed.
listed() {
    grep -qE "^$1[[:space:]]" signoff/pending
}
judge() {
    local key=$1 result=$2
    if listed "$key"; then
        if [ "$result" -ne 0 ]; then
            echo "== listed miss: $key, on signoff/pending"
            return 0
        fi
        echo "tests: $key passed but is still on signoff/pending; remove its row"
        return 1
    fi
    return "$result"
}

# Own tests
stage tests "own tests" tclsh tests/all.tcl || status=1

# Router's pin access of every cell
stage block "pin access" make --no-print-directory pin-access || status=1

# Routing cost of the block against the same block in kit cells
stage block "routing cost" make --no-print-directory routing-cost || status=1

# Path study at the accepted point, against the kit comparator
stage path "path study at tt and ss" make --no-print-directory -j"$(nproc)" path || status=1

# Netlists with parasitics of every cell and of sg13g2_xnor2_1
stage layout "extraction" make --no-print-directory -j"$(nproc)" extract || status=1

# Wide cells' levels bench, reduced against every state
stage levels "levels of the wide cells in every state" \
    make --no-print-directory -j"$(nproc)" levels-compare || status=1

# Path study on the extracted cells
# Only a ratio over its limit is the listed miss; any other failure fails.
path_extracted() {
    make --no-print-directory -j"$(nproc)" path-extracted 2>&1 | tee build/path_extracted.out
    return "${PIPESTATUS[0]}"
}
stage path "path study on the extracted cells at tt and ss" path_extracted
result=$?
if [ $result -ne 0 ] && listed tests:path_extracted \
        && ! over_limit_only build/path_extracted.out 2 path-extracted; then
    echo "tests: the path study on the extracted cells failed other than on its ratio"
    status=1
else
    judge tests:path_extracted $result || status=1
fi

# XNOR2 against the kit cell, schematic and extracted
for corner in tt ss; do
    stage path "acrl_xnor2_1 delay at $corner, schematic" tclsh benches/xnor2_delay.tcl $corner \
        cells/acrl_xnor2_1/acrl_xnor2_1.spice build/xnor2_delay/schematic_$corner || status=1
    stage path "acrl_xnor2_1 delay at $corner, extracted" tclsh benches/xnor2_delay.tcl $corner \
        build/extracted/acrl_xnor2_1.spice build/xnor2_delay/extracted_$corner \
        build/extracted/sg13g2_xnor2_1.spice || status=1
done

# Sign-off of each configuration
for config in "$@"; do
    stage "$config" "signoff run $config" signoff run "signoff/$config.toml" || status=1
done

# Levels at the sign-off corner of the low-level row
values=build/signoff/skew/spec/values.csv
case " $* " in
    *" skew "*)
        echo "== levels of the skew configuration at sf, 0.36 V, -40 C"
        grep -E '^(low|high)_level,sf temp=-40 vdd=0.36,' "$values" \
            || { echo "tests: no sf levels in $values"; status=1; }
        ;;
esac

# Open items
echo "== signoff/pending"
grep -vE '^\s*(#|$)' signoff/pending || echo "(empty)"

if [ $status -ne 0 ]; then
    echo "tests: FAILED"
else
    echo "tests: passed"
fi
exit $status
