"""Kit corners, paths and Liberty headers"""
