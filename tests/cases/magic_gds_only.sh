#!/bin/sh
# Stand-in for Magic (tests/test_cli.py): writes the GDS that the driver
# script names but no LEF, prints "Error: test" as Magic's log would, exits 0.
for a; do driver=$a; done
while read -r cmd what path; do
  case "$cmd $what" in
    "gds write") : > "$path" ;;
  esac
done < "$driver"
echo "Error: test"
exit 0
