"""orpine-sigma design and measurement scripts"""
