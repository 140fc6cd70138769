# Stand-in for the kit's Magic set-up (tests/test_cli.py); no Magic reads it.
