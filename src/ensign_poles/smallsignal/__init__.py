"""Small-signal engine"""
