"""warbl measurement and bench support."""
