#!/usr/bin/env bash
# Usage: benches/files.sh --corner NAME [--corner NAME ...] [--build DIR] [--cases DIR],
# from the project's root.
# Work files go in SIGNOFF_DIR when it is set, else in BUILD/files.
set -euo pipefail

fail() {
    echo "files: $*" >&2
    exit 1
}

build=build
cases=tests/cases/mapping
corners=()
while [ $# -gt 0 ]; do
    case "$1" in
        --corner) [ $# -ge 2 ] || fail "--corner needs a name"; corners+=("$2"); shift 2 ;;
        --build) [ $# -ge 2 ] || fail "--build needs a folder"; build=$2; shift 2 ;;
        --cases) [ $# -ge 2 ] || fail "--cases needs a folder"; cases=$2; shift 2 ;;
        *) fail "unknown argument $1" ;;
    esac
done
[ ${#corners[@]} -gt 0 ] || fail "no corner given"
work=${SIGNOFF_DIR:-$build/files}
# Every vector of the design's 15 input bits
vectors_expected=32768

# TOOLS
for tool in yosys iverilog vvp timeout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# INPUTS
# Every corner given must have at least one Liberty.
shopt -s nullglob
libraries=()
for corner in "${corners[@]}"; do
    written=("$build/lib/$corner"/*.lib)
    [ ${#written[@]} -gt 0 ] || fail "no Liberty written for $corner in $build/lib/$corner"
    libraries+=("${written[@]}")
done
models=("$build/verilog"/*.v)
shopt -u nullglob
[ ${#models[@]} -gt 0 ] || fail "no Verilog model in $build/verilog"
for file in "$cases/mapping_design.v" "$cases/mapping_testbench.v"; do
    [ -f "$file" ] || fail "$file is missing"
done
mkdir -p "$work"

# YOSYS MAPPING AND ICARUS AGAINST THE RTL
yosys_errors=0
unmapped_cells=0
mismatches=0
uncounted=()
for library in "${libraries[@]}"; do
    name="$(basename "$(dirname "$library")")/$(basename "$library" .lib)"
    folder="$work/$name"
    rm -rf "$folder"
    mkdir -p "$folder"

    # A cell of any other type than the Liberty's is unmapped.
    cells=$(sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"\{0,1\}\([A-Za-z0-9_]*\)"\{0,1\}[[:space:]]*).*/\1/p' "$library")
    others="t:*"
    for cell in $cells; do
        others+=" t:$cell %d"
    done
    cat >"$folder/mapping.ys" <<EOF
read_verilog $cases/mapping_design.v
synth -flatten -top mapping_design
abc -liberty $library
opt_clean
tee -q -o $folder/cells.txt select -list t:*
tee -q -o $folder/unmapped.txt select -list $others
rename mapping_design mapping_design_mapped
write_verilog -noattr $folder/netlist.v
EOF
    # Yosys runs with TMPDIR unset, because its abc hung here with a TMPDIR of 37 characters
    # and TERM unset, and it runs under a time-out all the same.
    status=0
    env -u TMPDIR timeout 300 yosys -q -l "$folder/yosys.log" -s "$folder/mapping.ys" >/dev/null 2>&1 || status=$?
    [ "$status" -ne 124 ] || fail "Yosys timed out for $name, see $folder/yosys.log"
    if [ "$status" -ne 0 ]; then
        yosys_errors=$((yosys_errors + 1))
        uncounted+=("$name: Yosys failed, see $folder/yosys.log")
        echo "$name: Yosys failed: $(grep -m 1 'ERROR' "$folder/yosys.log" || echo 'no ERROR line in its log')"
        continue
    fi
    for file in cells.txt unmapped.txt netlist.v; do
        [ -f "$folder/$file" ] || fail "Yosys wrote no $folder/$file"
    done
    mapped=$(wc -l <"$folder/cells.txt")
    unmapped=$(wc -l <"$folder/unmapped.txt")
    [ "$mapped" -gt 0 ] || fail "the netlist of $name holds no cell"
    if [ "$unmapped" -gt 0 ]; then
        unmapped_cells=$((unmapped_cells + unmapped))
        uncounted+=("$name: $unmapped cells are not the Liberty's, see $folder/unmapped.txt")
        echo "$name: $unmapped of $mapped cells are not the Liberty's"
        continue
    fi

    iverilog -gspecify -o "$folder/simulation" -s mapping_testbench \
        "$cases/mapping_testbench.v" "$cases/mapping_design.v" "$folder/netlist.v" "${models[@]}" \
        >"$folder/iverilog.log" 2>&1 || fail "iverilog failed for $name, see $folder/iverilog.log"
    timeout 600 vvp -n "$folder/simulation" >"$folder/vvp.log" 2>&1 \
        || fail "vvp failed or timed out for $name, see $folder/vvp.log"

    # Exactly one result line, over every vector.
    results=$(grep -c '^mapping: ' "$folder/vvp.log" || true)
    [ "$results" -eq 1 ] || fail "$folder/vvp.log holds $results result lines, not 1"
    line=$(grep '^mapping: ' "$folder/vvp.log")
    pattern='^mapping: vectors ([0-9]+) mismatches ([0-9]+) unsettled ([0-9]+) latest ([0-9]+\.[0-9]+) ns$'
    [[ $line =~ $pattern ]] || fail "unparsed result line in $folder/vvp.log: $line"
    vectors=${BASH_REMATCH[1]}
    wrong=${BASH_REMATCH[2]}
    unsettled=${BASH_REMATCH[3]}
    latest=${BASH_REMATCH[4]}
    [ "$vectors" -eq "$vectors_expected" ] || fail "$name was simulated over $vectors vectors, not $vectors_expected"
    [ "$unsettled" -eq 0 ] \
        || fail "outputs of $name moved after the settling time in $unsettled vectors; the testbench period is too short"
    mismatches=$((mismatches + wrong))

    used=()
    for cell in $cells; do
        count=$(grep -c "^ *$cell " "$folder/netlist.v" || true)
        [ "$count" -eq 0 ] || used+=("$cell $count")
    done
    printf -v listed '%s, ' "${used[@]}"
    echo "$name: $mapped cells (${listed%, }), $wrong of $vectors vectors mismatch, outputs settled by $latest ns"
done

# FIGURES
# A library that was not simulated leaves its mismatches uncounted, so that figure is left out
# and the bench fails after printing what it did count.
echo "yosys_errors = $yosys_errors"
echo "unmapped_cells = $unmapped_cells"
if [ ${#uncounted[@]} -gt 0 ]; then
    echo "problems = $((yosys_errors + unmapped_cells))"
    for reason in "${uncounted[@]}"; do
        echo "files: mismatches not counted for $reason" >&2
    done
    exit 1
fi
echo "mismatches = $mismatches"

# OPENSTA ON THE NET CASES
# Every net case's SPEF, read by OpenSTA with its corner's Liberty; each warning counts.
spef_warnings=0
for corner in "${corners[@]}"; do
    [ -d "tests/cases/nets/$corner" ] || fail "no net cases for $corner in tests/cases/nets/$corner"
    line=$(target/release/uptic nets files --corner "$corner" --build "$build" --work "$work/nets/$corner" | grep '^spef_warnings = ') \
        || fail "uptic nets files gave no count for $corner"
    pattern='^spef_warnings = ([0-9]+)$'
    [[ $line =~ $pattern ]] || fail "unparsed count from uptic nets files: $line"
    spef_warnings=$((spef_warnings + BASH_REMATCH[1]))
done
echo "spef_warnings = $spef_warnings"

# OPENSTA ON THE PATH CASES
# count FIGURE TEXT CORNER prints the number of the line "FIGURE = N" in TEXT.
count() {
    local line
    line=$(grep "^$1 = " <<<"$2") || fail "uptic paths files gave no $1 for $3"
    [[ $line =~ ^$1\ =\ ([0-9]+)$ ]] || fail "unparsed count from uptic paths files: $line"
    echo "${BASH_REMATCH[1]}"
}

# Every path case read by OpenSTA with its corner's Liberty; each warning, error and slew or
# capacitance violation counts.
path_warnings=0
path_violations=0
for corner in "${corners[@]}"; do
    [ -d "tests/cases/paths/$corner" ] || fail "no path cases for $corner in tests/cases/paths/$corner"
    printed=$(target/release/uptic paths files --corner "$corner" --build "$build" --work "$work/paths/$corner") \
        || fail "uptic paths files failed for $corner"
    found=$(count path_warnings "$printed" "$corner") || exit 1
    path_warnings=$((path_warnings + found))
    found=$(count path_violations "$printed" "$corner") || exit 1
    path_violations=$((path_violations + found))
done
echo "path_warnings = $path_warnings"
echo "path_violations = $path_violations"
echo "problems = $((yosys_errors + unmapped_cells + mismatches + spef_warnings + path_warnings + path_violations))"
