record=$1
shift

# folder, arguments and process id for the test, then the command itself
pwd > "$record/folder"
printf '%s\n' "$@" > "$record/arguments"
echo $$ > "$record/pid"
exec "$@"
