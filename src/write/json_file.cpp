#include "write/json_file.h"

#include <unistd.h>

#include <cmath>
#include <fstream>
#include <limits>

#include "error.h"

namespace cuvol::write {

namespace fs = std::filesystem;
using nlohmann::json;

json read_json(const fs::path& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("cannot read " + path.string());
    try {
        return json::parse(stream);
    } catch (const json::exception& failure) {
        throw Error(path.string() + ": not valid JSON: " + failure.what());
    }
}

void write_atomically(const fs::path& path, const std::string& text)
{
    std::error_code code;
    if (path.has_parent_path())
        fs::create_directories(path.parent_path(), code);
    if (code)
        throw Error("cannot create " + path.parent_path().string() + ": " + code.message());
    fs::path temporary = path;
    temporary += ".tmp." + std::to_string(::getpid());
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        stream << text;
        if (!stream.flush())
            throw Error("cannot write " + temporary.string());
    }
    fs::rename(temporary, path, code);
    if (code) {
        fs::remove(temporary, code);
        throw Error("cannot rename " + temporary.string() + " to " + path.string());
    }
}

void JsonReader::fail(const std::string& message) const
{
    throw Error(source_ + ": " + message);
}

const json& JsonReader::at(const json& data, const std::string& key, const std::string& where) const
{
    if (!data.is_object())
        fail(where + " is not an object");
    if (!data.contains(key))
        fail(where + " lacks " + key);
    return data.at(key);
}

double JsonReader::number(const json& value, const std::string& place) const
{
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        fail(place + " is not a finite number");
    return value.get<double>();
}

double JsonReader::real(const json& data, const std::string& key, const std::string& where) const
{
    return number(at(data, key, where), where + "." + key);
}

int JsonReader::integer(const json& data, const std::string& key, const std::string& where) const
{
    const json& value = at(data, key, where);
    if (!value.is_number_integer() || value.get<long long>() < std::numeric_limits<int>::min() ||
        value.get<long long>() > std::numeric_limits<int>::max())
        fail(where + "." + key + " is not an integer");
    return value.get<int>();
}

bool JsonReader::boolean(const json& data, const std::string& key, const std::string& where) const
{
    const json& value = at(data, key, where);
    if (!value.is_boolean())
        fail(where + "." + key + " is not true or false");
    return value.get<bool>();
}

std::string JsonReader::text(const json& data, const std::string& key, const std::string& where) const
{
    const json& value = at(data, key, where);
    if (!value.is_string())
        fail(where + "." + key + " is not a string");
    return value.get<std::string>();
}

const json& JsonReader::list(const json& value, const std::string& place, std::size_t size, const std::string& what) const
{
    if (!value.is_array())
        fail(place + " is not a list");
    if (size != any && value.size() != size)
        fail(place + " has " + std::to_string(value.size()) + " " + what + ", not " + std::to_string(size));
    return value;
}

const json& JsonReader::array(const json& data, const std::string& key, const std::string& where) const
{
    return list(at(data, key, where), where + "." + key);
}

std::vector<double> JsonReader::numbers(const json& value, const std::string& place, std::size_t size,
                                        const std::string& what) const
{
    std::vector<double> values;
    for (const json& item : list(value, place, size, what))
        values.push_back(number(item, place + "[" + std::to_string(values.size()) + "]"));
    return values;
}

std::vector<double> JsonReader::axis(const json& data, const std::string& key, const std::string& where) const
{
    std::string place = where + "." + key;
    std::vector<double> values = numbers(at(data, key, where), place);
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (!(values[i] > 0) || (i > 0 && !(values[i] > values[i - 1])))
            fail(place + " is not positive and strictly increasing");
    }
    if (values.size() < 2)
        fail(place + " has fewer than two points");
    return values;
}

}
