"""Long records on the yarnel model"""
