#!/bin/sh
# Stand-in for Magic (tests/test_cli.py): creates the empty GDS and LEF files
# that the driver script (its last argument) names, adds the driver's path as
# one line to the file $JC_MAGIC_RUNS when that is set, and exits 0.
for a; do driver=$a; done
while read -r cmd what path; do
  case "$cmd $what" in
    "gds write"|"lef write") : > "$path" ;;
  esac
done < "$driver"
if [ -n "${JC_MAGIC_RUNS:-}" ]; then echo "$driver" >> "$JC_MAGIC_RUNS"; fi
exit 0
