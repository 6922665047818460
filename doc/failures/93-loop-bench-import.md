# 93: the loop bench could not import the linear loop model

**Seen.** After the operating pump trim moved into model/linear_loop.py, `pytest -q tests/test_loop.py` stopped at
collection with "No module named 'linear_loop'", and so would the loop bench itself at every corner.

**Cause.** The bench imports the model by its module name, but only bench/ was on its path; the model bench adds
model/ to its own path, the loop bench did not.

**Fix.** The loop bench puts model/ on its path as the model bench does.

**Shown by.** `pytest -q tests/test_loop.py`, which imports the bench.
