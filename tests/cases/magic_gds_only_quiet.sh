#!/bin/sh
# Stand-in for Magic (tests/test_cli.py): writes the GDS that the driver
# script names but no LEF, prints nothing, exits 0.
for a; do driver=$a; done
while read -r cmd what path; do
  case "$cmd $what" in
    "gds write") : > "$path" ;;
  esac
done < "$driver"
exit 0
