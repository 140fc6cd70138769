#!/bin/sh
# Stand-in for Magic (tests/test_cli.py): creates the empty GDS and LEF files
# that the driver script (its last argument) names, prints "Error: test",
# and exits 0.
for a; do driver=$a; done
while read -r cmd what path; do
  case "$cmd $what" in
    "gds write"|"lef write") : > "$path" ;;
  esac
done < "$driver"
echo "Error: test"
exit 0
