Broken spec files for tests/test_spec.py. Each is the real designs/lna_nc/spec.yaml
with one fault; the tests build most faults in memory from that file, these hold the
faults that are clearer as files (malformed YAML, a missing row).
