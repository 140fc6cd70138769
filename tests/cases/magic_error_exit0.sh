#!/bin/sh
# Stand-in for Magic (tests/test_cli.py): reports an error, writes no GDS or
# LEF, and still exits 0.
echo "Error: test"
exit 0
