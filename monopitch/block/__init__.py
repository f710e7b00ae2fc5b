"""Slice stack generator."""
