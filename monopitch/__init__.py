"""Monopitch standard cells for SKY130."""
