# CI stages and budgets
#
# Sourced by .ci/run and tests/run.sh. Each stage runs a command, prints
# its time beside the budget of its row in the plan's CI section, and, when
# CI_STAGES names a file, adds a line to it for the summary at the end.

# Budgets of the plan's rows, in seconds, for every planned cell and the macro
declare -A stage_budget=(
    [layout]=180
    [liberty]=600
    [block]=360
    [tests]=300
    [path]=0
    [levels]=120
    [acrl]=480
    [skew]=600
)
declare -A stage_row=(
    [layout]="Layout, LEF and extraction of every cell and the macro"
    [liberty]="Leaf Liberty, two corners, every leaf cell"
    [block]="Routed block, kit twin and pin access"
    [tests]="Own tests"
    [path]="Path study, schematic and extracted (no budget once compare runs)"
    [levels]="Levels in every state, once for each topology"
    [acrl]="signoff run acrl"
    [skew]="signoff run skew, with the mismatch rows"
)

# Plan's total and the CI limit (s)
stage_total_budget=3480
stage_limit=3600

# Run one stage
# Prints the stage's time and its row's budget, and returns the command's
# exit status. A stage over its budget is printed so, and does not fail.
stage() {
    local row=$1 name=$2
    shift 2
    if [ -z "${stage_budget[$row]+set}" ]; then
        echo "stages: no plan row $row for stage $name"
        return 1
    fi
    local start=$SECONDS result=0
    echo "== $name"
    "$@" || result=$?
    local seconds=$((SECONDS - start))
    local budget=${stage_budget[$row]}
    local note="budget of its row $budget s"
    [ "$budget" -eq 0 ] && note="no budget"
    echo "== $name: $seconds s, exit $result ($note)"
    if [ -n "${CI_STAGES:-}" ]; then
        echo "$row $seconds $name" >> "$CI_STAGES"
    fi
    return $result
}

# Summary of every stage by plan row
# Reads CI_STAGES and prints each row's time against its budget, then the
# total against the plan's total and the CI limit. Rows over budget are
# printed so; none fails the run.
stage_summary() {
    local total=$1
    echo "== stage times against the plan's CI budget"
    printf '%-70s %8s %8s\n' "Row" "Time s" "Budget s"
    local row seconds budget mark
    for row in layout liberty block tests path levels acrl skew; do
        seconds=$(awk -v row="$row" '$1 == row {sum += $2} END {print sum + 0}' "$CI_STAGES")
        budget=${stage_budget[$row]}
        mark=""
        if [ "$budget" -gt 0 ] && [ "$seconds" -gt "$budget" ]; then
            mark="  over budget"
        fi
        printf '%-70s %8d %8s%s\n' "${stage_row[$row]}" "$seconds" \
            "$([ "$budget" -gt 0 ] && echo "$budget" || echo "none")" "$mark"
    done
    mark=""
    [ "$total" -gt "$stage_total_budget" ] && mark="  over the plan's total"
    [ "$total" -gt "$stage_limit" ] && mark="  over the CI limit"
    printf '%-70s %8d %8d%s\n' "Total, with set-up" "$total" "$stage_total_budget" "$mark"
}

# Listed miss of a ratio stage
# True when a stage's output shows that every corner ran to its report
# (a delay_ratio line each) and that it failed only on ratios over the
# limit, which make, or make under make test, reports as a failure of the
# target itself. A crash, a
# missing run or any other failure is no listed miss.
over_limit_only() {
    local output=$1 corners=$2 target=$3
    [ -r "$output" ] || { echo "stages: no output $output"; return 1; }
    local reports
    reports=$(grep -c '^delay_ratio = ' "$output")
    if [ "$reports" -ne "$corners" ]; then
        echo "stages: $reports of $corners delay ratios in $output"
        return 1
    fi
    if ! grep -q 'path_post: delay ratio .* is over ' "$output"; then
        echo "stages: no ratio over its limit in $output"
        return 1
    fi
    if grep -v -e 'path_post: delay ratio .* is over ' -e "^make\(\[[0-9]*\]\)\?: \*\*\* \[Makefile:[0-9]*: $target\] Error 1\$" \
            "$output" | grep -qiE 'path_post:|error|\*\*\*'; then
        echo "stages: $output holds a failure other than a ratio over its limit"
        return 1
    fi
    return 0
}
