#!/bin/sh
# Stand-in for Magic (tests/test_cli.py): reports an error and exits 1.
echo "Error: test"
exit 1
