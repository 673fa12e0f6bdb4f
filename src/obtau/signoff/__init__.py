"""Sign-off: every measured figure held against the specification."""
