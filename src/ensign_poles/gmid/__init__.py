"""gm/ID tables of the kit's MOS devices"""
