#!/bin/sh
# Stand-in for signoff (tests/test_cli.py): does nothing and exits 0.
echo "signoff stand-in: $*"
exit 0
