"""yarnel receive-path macro support code"""
