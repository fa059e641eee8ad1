* one.spice   an included file for tests/test_kit.py
