"""ARONA measurement and bench support."""
