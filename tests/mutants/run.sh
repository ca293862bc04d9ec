#!/usr/bin/env bash
# Run one planted mistake (architecture, section 13): copy the project into
# build/mutants/NAME/ (without build/ and .git), apply tests/mutants/NAME.patch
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
if ! patch -d "$d" -p1 --batch --forward < "$m" > "$d.patch.log" 2>&1; then
  echo "mutant $n: error (the patch does not apply; see $d.patch.log)"; exit 1
fi
if (cd "$d" && tclsh tests/all.tcl) > "$d.log" 2>&1; then
  echo "mutant $n: survived ($(tail -n 1 "$d.log"))"
else
  echo "mutant $n: caught ($(tail -n 1 "$d.log"))"
fi
exit 0
