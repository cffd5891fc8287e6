"""The sign-off block (issue 2, step 7): `python -m block.run`."""
