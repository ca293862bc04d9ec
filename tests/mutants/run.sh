#!/usr/bin/env bash
# Run one planted mistake (architecture, section 13): copy the project into
# build/mutants/NAME/ (without .git, and of build/ only build/layout), apply tests/mutants/NAME.patch
# there and run the test suite on the copy.  Prints one line:
#   mutant NAME: caught | survived | error (why)
# and exits 0 for caught or survived, 1 for an error (a patch that does not
# apply or does not say in its first line that it is a deliberate test bug).
# The suite's output is in build/mutants/NAME.log.
# Usage, from the project's root: bash tests/mutants/run.sh tests/mutants/NAME.patch
set -u
m=$1
n=$(basename "$m" .patch)
d=build/mutants/$n
[ -f "$m" ] || { echo "mutant $n: error (no file $m)"; exit 1; }
head -n 1 "$m" | grep -qi 'deliberate test bug' ||
  { echo "mutant $n: error (its first line does not say it is a deliberate test bug)"; exit 1; }
rm -rf "$d"; mkdir -p "$d"
tar -c --exclude=./build --exclude=./.git . | tar -x -C "$d" ||
  { echo "mutant $n: error (could not copy the project)"; exit 1; }
# The built layouts come along with their times, so that `make layout` in the
# copy remakes only what the patch touches (patch gives each file it changes
# the time of now).
if [ -d build/layout ]; then
  tar -c build/layout | tar -x -C "$d" ||
    { echo "mutant $n: error (could not copy build/layout)"; exit 1; }
fi
if ! patch -d "$d" -p1 --batch --forward < "$m" > "$d.patch.log" 2>&1; then
  echo "mutant $n: error (the patch does not apply; see $d.patch.log)"; exit 1
fi
# The suite stops at the first file with a failure (NUTCAP_FAILFAST): one
# failure is a catch, and the rest would only cost time.  The test files
# that name a file the patch changes run first (NUTCAP_FIRST); the order
# changes only how soon a failure is seen, never whether.
first=""
for p in $(sed -n 's|^+++ b/\([^[:space:]]*\).*|\1|p' "$m"); do
  first="$first $(cd "$d" && grep -l -F "$(basename "$p")" tests/*.test 2>/dev/null | xargs -r -n1 basename | tr '\n' ' ')"
done
if (cd "$d" && NUTCAP_FAILFAST=1 NUTCAP_FIRST="$first" tclsh tests/all.tcl) > "$d.log" 2>&1; then
  echo "mutant $n: survived ($(tail -n 1 "$d.log"))"
else
  echo "mutant $n: caught ($(tail -n 1 "$d.log"))"
fi
exit 0
