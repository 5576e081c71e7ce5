Model parameter reader
======================

The first parameter reader of converter_model stopped on a complete file at
ss_0C_1v71 with "parameter corner is missing". It had read the names as
``corne`` and ``eference_current``. The reader trims blanks from both ends of
every name and value, and it compared characters with the string literal
``"\r"``. Icarus Verilog 13 reads that escape as a plain ``r``, so a leading
or trailing r was cut off as if it were a carriage return.

The blanks are now compared as character codes (9, 10, 13 and 32). The
reader's tests in tests/test_model_icarus.py load the slow-corner case file
and check that a missing, unknown, garbled or non-finite value stops the
model.
